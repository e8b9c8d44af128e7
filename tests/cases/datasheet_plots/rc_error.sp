rc low-pass whose control block fails after its measure
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.155n
.control
set num_threads=1
ac dec 20 10 100k
meas ac fh_hz when vdb(out)=-3.0103
echo "fh_hz = $&fh_hz"
let broken = nosuchvector + 1
.endc
.end
