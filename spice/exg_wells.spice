* exg_wells: the part of the drawn core that Magic does not extract, the
* substrate junction of each half of the input wells, carried beside the
* extracted core as an estimated load. Each is the kit's isolbox with its
* p-well terminal on the well, which leaves its ddnwpsub diode alone, sized
* to the n-well that layout/exg_core.tcl draws and prints in its log.
.subckt exg_wells AP AN VSS
XDWPA AP AP VSS isolbox l=18.3u w=12.58u
XDWPB AP AP VSS isolbox l=20.42u w=12.58u
XDWNA AN AN VSS isolbox l=18.3u w=12.58u
XDWNB AN AN VSS isolbox l=20.42u w=12.58u
.ends exg_wells
