.subckt efuse_read VDD VSS IBIAS RDEN CLK A0 A1 A2 A3 A4 A5 MARGIN0 MARGIN1 DOUT
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11
+ FUSE12 FUSE13 FUSE14 FUSE15 FUSE16 FUSE17 FUSE18 FUSE19 FUSE20 FUSE21 FUSE22 FUSE23
+ FUSE24 FUSE25 FUSE26 FUSE27 FUSE28 FUSE29 FUSE30 FUSE31 FUSE32 FUSE33 FUSE34 FUSE35
+ FUSE36 FUSE37 FUSE38 FUSE39 FUSE40 FUSE41 FUSE42 FUSE43 FUSE44 FUSE45 FUSE46 FUSE47
+ FUSE48 FUSE49 FUSE50 FUSE51 FUSE52 FUSE53 FUSE54 FUSE55 FUSE56 FUSE57 FUSE58 FUSE59
+ FUSE60 FUSE61 FUSE62 FUSE63

* CONTROL
Xcontrol VDD VSS RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI read_control

* SENSE CORE
Xbias VDD VSS IBIAS EN ENB SEL_HI SNF SNR VBP VBPC bias_mirror
Xref VDD VSS SNR SEL_LO SEL_NOM SEL_HI ref_select
Xpreamp VDD VSS SNF SNR OUTP OUTN VBP EN preamp
Xlatch VDD VSS CLKI OUTP OUTN DOUT sense_latch

* ARRAY ACCESS
Xrow VDD VSS A4 A5 EN WL0 WL1 WL2 WL3 row_driver
Xcolumn VDD VSS A0 A1 A2 A3 EN SNF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11
+ BL12 BL13 BL14 BL15 column_mux
Xarray VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11
+ FUSE12 FUSE13 FUSE14 FUSE15 FUSE16 FUSE17 FUSE18 FUSE19 FUSE20 FUSE21 FUSE22 FUSE23
+ FUSE24 FUSE25 FUSE26 FUSE27 FUSE28 FUSE29 FUSE30 FUSE31 FUSE32 FUSE33 FUSE34 FUSE35
+ FUSE36 FUSE37 FUSE38 FUSE39 FUSE40 FUSE41 FUSE42 FUSE43 FUSE44 FUSE45 FUSE46 FUSE47
+ FUSE48 FUSE49 FUSE50 FUSE51 FUSE52 FUSE53 FUSE54 FUSE55 FUSE56 FUSE57 FUSE58 FUSE59
+ FUSE60 FUSE61 FUSE62 FUSE63 fuse_array

.ends efuse_read
