rc low-pass with no end to its control block
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.155n
.control
set num_threads=1
ac dec 20 10 100k
.end
