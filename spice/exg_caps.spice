* exg_caps: written by scripts/cap_array.py, do not edit
* one 200 fF cap_cmim unit per instance, bottom plate on the OTA side
.subckt exg_caps INP INN AP AN VREF FB OTAO VSS
XCINP_0 INP AP cap_cmim w=11.5u l=11.5u
XCINP_1 INP AP cap_cmim w=11.5u l=11.5u
XCINP_2 INP AP cap_cmim w=11.5u l=11.5u
XCINP_3 INP AP cap_cmim w=11.5u l=11.5u
XCINP_4 INP AP cap_cmim w=11.5u l=11.5u
XCINP_5 INP AP cap_cmim w=11.5u l=11.5u
XCINP_6 INP AP cap_cmim w=11.5u l=11.5u
XCINP_7 INP AP cap_cmim w=11.5u l=11.5u
XCINP_8 INP AP cap_cmim w=11.5u l=11.5u
XCINP_9 INP AP cap_cmim w=11.5u l=11.5u
XCINP_10 INP AP cap_cmim w=11.5u l=11.5u
XCINP_11 INP AP cap_cmim w=11.5u l=11.5u
XCINP_12 INP AP cap_cmim w=11.5u l=11.5u
XCINP_13 INP AP cap_cmim w=11.5u l=11.5u
XCINP_14 INP AP cap_cmim w=11.5u l=11.5u
XCINP_15 INP AP cap_cmim w=11.5u l=11.5u
XCINP_16 INP AP cap_cmim w=11.5u l=11.5u
XCINP_17 INP AP cap_cmim w=11.5u l=11.5u
XCINP_18 INP AP cap_cmim w=11.5u l=11.5u
XCINP_19 INP AP cap_cmim w=11.5u l=11.5u
XCINP_20 INP AP cap_cmim w=11.5u l=11.5u
XCINP_21 INP AP cap_cmim w=11.5u l=11.5u
XCINP_22 INP AP cap_cmim w=11.5u l=11.5u
XCINP_23 INP AP cap_cmim w=11.5u l=11.5u
XCINP_24 INP AP cap_cmim w=11.5u l=11.5u
XCINP_25 INP AP cap_cmim w=11.5u l=11.5u
XCINP_26 INP AP cap_cmim w=11.5u l=11.5u
XCINP_27 INP AP cap_cmim w=11.5u l=11.5u
XCINP_28 INP AP cap_cmim w=11.5u l=11.5u
XCINP_29 INP AP cap_cmim w=11.5u l=11.5u
XCINP_30 INP AP cap_cmim w=11.5u l=11.5u
XCINP_31 INP AP cap_cmim w=11.5u l=11.5u
XCINP_32 INP AP cap_cmim w=11.5u l=11.5u
XCINP_33 INP AP cap_cmim w=11.5u l=11.5u
XCINP_34 INP AP cap_cmim w=11.5u l=11.5u
XCINP_35 INP AP cap_cmim w=11.5u l=11.5u
XCINP_36 INP AP cap_cmim w=11.5u l=11.5u
XCINP_37 INP AP cap_cmim w=11.5u l=11.5u
XCINP_38 INP AP cap_cmim w=11.5u l=11.5u
XCINP_39 INP AP cap_cmim w=11.5u l=11.5u
XCINP_40 INP AP cap_cmim w=11.5u l=11.5u
XCINP_41 INP AP cap_cmim w=11.5u l=11.5u
XCINP_42 INP AP cap_cmim w=11.5u l=11.5u
XCINP_43 INP AP cap_cmim w=11.5u l=11.5u
XCINP_44 INP AP cap_cmim w=11.5u l=11.5u
XCINP_45 INP AP cap_cmim w=11.5u l=11.5u
XCINP_46 INP AP cap_cmim w=11.5u l=11.5u
XCINP_47 INP AP cap_cmim w=11.5u l=11.5u
XCINP_48 INP AP cap_cmim w=11.5u l=11.5u
XCINP_49 INP AP cap_cmim w=11.5u l=11.5u
XCINP_50 INP AP cap_cmim w=11.5u l=11.5u
XCINP_51 INP AP cap_cmim w=11.5u l=11.5u
XCINP_52 INP AP cap_cmim w=11.5u l=11.5u
XCINP_53 INP AP cap_cmim w=11.5u l=11.5u
XCINP_54 INP AP cap_cmim w=11.5u l=11.5u
XCINP_55 INP AP cap_cmim w=11.5u l=11.5u
XCINP_56 INP AP cap_cmim w=11.5u l=11.5u
XCINP_57 INP AP cap_cmim w=11.5u l=11.5u
XCINP_58 INP AP cap_cmim w=11.5u l=11.5u
XCINP_59 INP AP cap_cmim w=11.5u l=11.5u
XCINP_60 INP AP cap_cmim w=11.5u l=11.5u
XCINP_61 INP AP cap_cmim w=11.5u l=11.5u
XCINP_62 INP AP cap_cmim w=11.5u l=11.5u
XCINP_63 INP AP cap_cmim w=11.5u l=11.5u
XCINP_64 INP AP cap_cmim w=11.5u l=11.5u
XCINP_65 INP AP cap_cmim w=11.5u l=11.5u
XCINP_66 INP AP cap_cmim w=11.5u l=11.5u
XCINP_67 INP AP cap_cmim w=11.5u l=11.5u
XCINP_68 INP AP cap_cmim w=11.5u l=11.5u
XCINP_69 INP AP cap_cmim w=11.5u l=11.5u
XCINP_70 INP AP cap_cmim w=11.5u l=11.5u
XCINP_71 INP AP cap_cmim w=11.5u l=11.5u
XCINP_72 INP AP cap_cmim w=11.5u l=11.5u
XCINP_73 INP AP cap_cmim w=11.5u l=11.5u
XCINP_74 INP AP cap_cmim w=11.5u l=11.5u
XCINP_75 INP AP cap_cmim w=11.5u l=11.5u
XCINP_76 INP AP cap_cmim w=11.5u l=11.5u
XCINP_77 INP AP cap_cmim w=11.5u l=11.5u
XCINP_78 INP AP cap_cmim w=11.5u l=11.5u
XCINP_79 INP AP cap_cmim w=11.5u l=11.5u
XCINP_80 INP AP cap_cmim w=11.5u l=11.5u
XCINP_81 INP AP cap_cmim w=11.5u l=11.5u
XCINP_82 INP AP cap_cmim w=11.5u l=11.5u
XCINP_83 INP AP cap_cmim w=11.5u l=11.5u
XCINP_84 INP AP cap_cmim w=11.5u l=11.5u
XCINP_85 INP AP cap_cmim w=11.5u l=11.5u
XCINP_86 INP AP cap_cmim w=11.5u l=11.5u
XCINP_87 INP AP cap_cmim w=11.5u l=11.5u
XCINP_88 INP AP cap_cmim w=11.5u l=11.5u
XCINP_89 INP AP cap_cmim w=11.5u l=11.5u
XCINP_90 INP AP cap_cmim w=11.5u l=11.5u
XCINP_91 INP AP cap_cmim w=11.5u l=11.5u
XCINP_92 INP AP cap_cmim w=11.5u l=11.5u
XCINP_93 INP AP cap_cmim w=11.5u l=11.5u
XCINP_94 INP AP cap_cmim w=11.5u l=11.5u
XCINP_95 INP AP cap_cmim w=11.5u l=11.5u
XCINP_96 INP AP cap_cmim w=11.5u l=11.5u
XCINP_97 INP AP cap_cmim w=11.5u l=11.5u
XCINP_98 INP AP cap_cmim w=11.5u l=11.5u
XCINP_99 INP AP cap_cmim w=11.5u l=11.5u
XCINN_0 INN AN cap_cmim w=11.5u l=11.5u
XCINN_1 INN AN cap_cmim w=11.5u l=11.5u
XCINN_2 INN AN cap_cmim w=11.5u l=11.5u
XCINN_3 INN AN cap_cmim w=11.5u l=11.5u
XCINN_4 INN AN cap_cmim w=11.5u l=11.5u
XCINN_5 INN AN cap_cmim w=11.5u l=11.5u
XCINN_6 INN AN cap_cmim w=11.5u l=11.5u
XCINN_7 INN AN cap_cmim w=11.5u l=11.5u
XCINN_8 INN AN cap_cmim w=11.5u l=11.5u
XCINN_9 INN AN cap_cmim w=11.5u l=11.5u
XCINN_10 INN AN cap_cmim w=11.5u l=11.5u
XCINN_11 INN AN cap_cmim w=11.5u l=11.5u
XCINN_12 INN AN cap_cmim w=11.5u l=11.5u
XCINN_13 INN AN cap_cmim w=11.5u l=11.5u
XCINN_14 INN AN cap_cmim w=11.5u l=11.5u
XCINN_15 INN AN cap_cmim w=11.5u l=11.5u
XCINN_16 INN AN cap_cmim w=11.5u l=11.5u
XCINN_17 INN AN cap_cmim w=11.5u l=11.5u
XCINN_18 INN AN cap_cmim w=11.5u l=11.5u
XCINN_19 INN AN cap_cmim w=11.5u l=11.5u
XCINN_20 INN AN cap_cmim w=11.5u l=11.5u
XCINN_21 INN AN cap_cmim w=11.5u l=11.5u
XCINN_22 INN AN cap_cmim w=11.5u l=11.5u
XCINN_23 INN AN cap_cmim w=11.5u l=11.5u
XCINN_24 INN AN cap_cmim w=11.5u l=11.5u
XCINN_25 INN AN cap_cmim w=11.5u l=11.5u
XCINN_26 INN AN cap_cmim w=11.5u l=11.5u
XCINN_27 INN AN cap_cmim w=11.5u l=11.5u
XCINN_28 INN AN cap_cmim w=11.5u l=11.5u
XCINN_29 INN AN cap_cmim w=11.5u l=11.5u
XCINN_30 INN AN cap_cmim w=11.5u l=11.5u
XCINN_31 INN AN cap_cmim w=11.5u l=11.5u
XCINN_32 INN AN cap_cmim w=11.5u l=11.5u
XCINN_33 INN AN cap_cmim w=11.5u l=11.5u
XCINN_34 INN AN cap_cmim w=11.5u l=11.5u
XCINN_35 INN AN cap_cmim w=11.5u l=11.5u
XCINN_36 INN AN cap_cmim w=11.5u l=11.5u
XCINN_37 INN AN cap_cmim w=11.5u l=11.5u
XCINN_38 INN AN cap_cmim w=11.5u l=11.5u
XCINN_39 INN AN cap_cmim w=11.5u l=11.5u
XCINN_40 INN AN cap_cmim w=11.5u l=11.5u
XCINN_41 INN AN cap_cmim w=11.5u l=11.5u
XCINN_42 INN AN cap_cmim w=11.5u l=11.5u
XCINN_43 INN AN cap_cmim w=11.5u l=11.5u
XCINN_44 INN AN cap_cmim w=11.5u l=11.5u
XCINN_45 INN AN cap_cmim w=11.5u l=11.5u
XCINN_46 INN AN cap_cmim w=11.5u l=11.5u
XCINN_47 INN AN cap_cmim w=11.5u l=11.5u
XCINN_48 INN AN cap_cmim w=11.5u l=11.5u
XCINN_49 INN AN cap_cmim w=11.5u l=11.5u
XCINN_50 INN AN cap_cmim w=11.5u l=11.5u
XCINN_51 INN AN cap_cmim w=11.5u l=11.5u
XCINN_52 INN AN cap_cmim w=11.5u l=11.5u
XCINN_53 INN AN cap_cmim w=11.5u l=11.5u
XCINN_54 INN AN cap_cmim w=11.5u l=11.5u
XCINN_55 INN AN cap_cmim w=11.5u l=11.5u
XCINN_56 INN AN cap_cmim w=11.5u l=11.5u
XCINN_57 INN AN cap_cmim w=11.5u l=11.5u
XCINN_58 INN AN cap_cmim w=11.5u l=11.5u
XCINN_59 INN AN cap_cmim w=11.5u l=11.5u
XCINN_60 INN AN cap_cmim w=11.5u l=11.5u
XCINN_61 INN AN cap_cmim w=11.5u l=11.5u
XCINN_62 INN AN cap_cmim w=11.5u l=11.5u
XCINN_63 INN AN cap_cmim w=11.5u l=11.5u
XCINN_64 INN AN cap_cmim w=11.5u l=11.5u
XCINN_65 INN AN cap_cmim w=11.5u l=11.5u
XCINN_66 INN AN cap_cmim w=11.5u l=11.5u
XCINN_67 INN AN cap_cmim w=11.5u l=11.5u
XCINN_68 INN AN cap_cmim w=11.5u l=11.5u
XCINN_69 INN AN cap_cmim w=11.5u l=11.5u
XCINN_70 INN AN cap_cmim w=11.5u l=11.5u
XCINN_71 INN AN cap_cmim w=11.5u l=11.5u
XCINN_72 INN AN cap_cmim w=11.5u l=11.5u
XCINN_73 INN AN cap_cmim w=11.5u l=11.5u
XCINN_74 INN AN cap_cmim w=11.5u l=11.5u
XCINN_75 INN AN cap_cmim w=11.5u l=11.5u
XCINN_76 INN AN cap_cmim w=11.5u l=11.5u
XCINN_77 INN AN cap_cmim w=11.5u l=11.5u
XCINN_78 INN AN cap_cmim w=11.5u l=11.5u
XCINN_79 INN AN cap_cmim w=11.5u l=11.5u
XCINN_80 INN AN cap_cmim w=11.5u l=11.5u
XCINN_81 INN AN cap_cmim w=11.5u l=11.5u
XCINN_82 INN AN cap_cmim w=11.5u l=11.5u
XCINN_83 INN AN cap_cmim w=11.5u l=11.5u
XCINN_84 INN AN cap_cmim w=11.5u l=11.5u
XCINN_85 INN AN cap_cmim w=11.5u l=11.5u
XCINN_86 INN AN cap_cmim w=11.5u l=11.5u
XCINN_87 INN AN cap_cmim w=11.5u l=11.5u
XCINN_88 INN AN cap_cmim w=11.5u l=11.5u
XCINN_89 INN AN cap_cmim w=11.5u l=11.5u
XCINN_90 INN AN cap_cmim w=11.5u l=11.5u
XCINN_91 INN AN cap_cmim w=11.5u l=11.5u
XCINN_92 INN AN cap_cmim w=11.5u l=11.5u
XCINN_93 INN AN cap_cmim w=11.5u l=11.5u
XCINN_94 INN AN cap_cmim w=11.5u l=11.5u
XCINN_95 INN AN cap_cmim w=11.5u l=11.5u
XCINN_96 INN AN cap_cmim w=11.5u l=11.5u
XCINN_97 INN AN cap_cmim w=11.5u l=11.5u
XCINN_98 INN AN cap_cmim w=11.5u l=11.5u
XCINN_99 INN AN cap_cmim w=11.5u l=11.5u
XCFP_0 VREF AP cap_cmim w=11.5u l=11.5u
XCFP_1 VREF AP cap_cmim w=11.5u l=11.5u
XCFN_0 FB AN cap_cmim w=11.5u l=11.5u
XCFN_1 FB AN cap_cmim w=11.5u l=11.5u
XCL_0 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_1 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_2 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_3 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_4 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_5 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_6 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_7 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_8 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_9 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_10 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_11 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_12 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_13 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_14 VSS OTAO cap_cmim w=11.5u l=11.5u
XCL_15 VSS OTAO cap_cmim w=11.5u l=11.5u
.ends exg_caps
