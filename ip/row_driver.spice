.subckt row_driver VDD VSS A4 A5 EN WL0 WL1 WL2 WL3

* ADDRESS INVERTERS
* Logic PMOS are drawn at l=0.25 to keep ff_hot standby leakage in the nA range.
XA4BN a4_b A4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 2 to decode gates
XA4BP a4_b A4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to the fall
XA5BN a5_b A5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 2 to decode gates
XA5BP a5_b A5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to the fall

* WORD LINE 0
XROW0N1 row0_b EN row0_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW0N2 row0_s1 a5_b row0_s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW0N3 row0_s2 a4_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW0P1 row0_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW0P2 row0_b a5_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW0P3 row0_b a4_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XWL0N WL0 row0_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 access gates of w=32 and 40 fF in about 1 ns
XWL0P WL0 row0_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; five 4 um fingers, each on its own diffusion, so the row fits the 11 um pitch

* WORD LINE 1
XROW1N1 row1_b EN row1_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW1N2 row1_s1 a5_b row1_s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW1N3 row1_s2 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW1P1 row1_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW1P2 row1_b a5_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW1P3 row1_b A4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XWL1N WL1 row1_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 access gates of w=32 and 40 fF in about 1 ns
XWL1P WL1 row1_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; five 4 um fingers, each on its own diffusion, so the row fits the 11 um pitch

* WORD LINE 2
XROW2N1 row2_b EN row2_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW2N2 row2_s1 A5 row2_s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW2N3 row2_s2 a4_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW2P1 row2_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW2P2 row2_b A5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW2P3 row2_b a4_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XWL2N WL2 row2_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 access gates of w=32 and 40 fF in about 1 ns
XWL2P WL2 row2_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; five 4 um fingers, each on its own diffusion, so the row fits the 11 um pitch

* WORD LINE 3
XROW3N1 row3_b EN row3_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW3N2 row3_s1 A5 row3_s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW3N3 row3_s2 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series into the driver gate
XROW3P1 row3_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW3P2 row3_b A5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XROW3P3 row3_b A4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release of the driver
XWL3N WL3 row3_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 access gates of w=32 and 40 fF in about 1 ns
XWL3P WL3 row3_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; five 4 um fingers, each on its own diffusion, so the row fits the 11 um pitch

.ends row_driver
