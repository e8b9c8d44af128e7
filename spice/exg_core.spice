* exg_core: the drawn core, OTA with its pseudo-resistors and capacitor array
.include exg_caps.spice

.subckt exg_core VDD VSS INP INN VREF OTAO FB AP AN PBR NBR NBF PBF EMG SERVOP SERVON
xota VDD VSS AP AN OTAO VREF PBR NBR NBF PBF EMG SERVOP SERVON epfp_ota
xrp AP VREF VSS pseudo_res
xrn AN FB VSS pseudo_res
xcaps INP INN AP AN VREF FB OTAO VSS exg_caps
.ends exg_core
