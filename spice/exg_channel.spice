* exg_channel: the whole channel, with the OTA loop closed at FB
.include exg_core.spice
.include exg_wells.spice

.subckt exg_channel VDD VSS INP INN OUT VREF IBIAS RANGE
xbias VDD VSS IBIAS RANGE NBF PBF NBR PBR EMG ECG bias_gen
xcore VDD VSS INP INN VREF OTAO OTAO AP AN PBR NBR NBF PBF EMG SERVOP SERVON exg_core
xwells AP AN VSS exg_wells
xservo VDD VSS OTAO VREF SERVOP SERVON PBF dc_servo
xbuf VDD VSS OTAO OUTA OUTA OUT PBR ECG out_buf
xref VDD VSS VREF VREF NBF PBF vref_buf
.ends exg_channel
