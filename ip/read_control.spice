.subckt read_control VDD VSS RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI

* ENABLE BUFFERS
* Logic PMOS are drawn at l=0.25: at l=0.15 an off pfet_01v8 leaks about 0.2 uA/um at ff_hot,
* which alone would use up the standby budget.
XRDENBN rden_b RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on RDEN, fanout 5 to the EN stage
XRDENBP rden_b RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to the fall
XRDENIN rden_i rden_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 5 to the ENB stage and the gating inputs
XRDENIP rden_i rden_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to the fall
XENN EN rden_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; few pF of enable gates in a few ns
XENP EN rden_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; rise matched to the fall, four 4 um fingers on their own diffusions to fit the row
XENBN ENB rden_i VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; few pF of enable gates in a few ns
XENBP ENB rden_i VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; rise matched to the fall, four 4 um fingers on their own diffusions to fit the row

* MARGIN INVERTERS
XMARGIN0BN margin0_b MARGIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static input, no speed need
XMARGIN0BP margin0_b MARGIN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static input, no speed need
XMARGIN1BN margin1_b MARGIN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static input, no speed need
XMARGIN1BP margin1_b MARGIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static input, no speed need

* MARGIN LOW SELECT
XLON1 lo_b rden_i lo_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series, static path
XLON2 lo_s1 margin1_b lo_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series, static path
XLON3 lo_s2 MARGIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series, static path
XLOP1 lo_b rden_i VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XLOP2 lo_b margin1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XLOP3 lo_b MARGIN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XSELLON SEL_LO lo_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one reference select TG
XSELLOP SEL_LO lo_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to the fall

* MARGIN HIGH SELECT
XHIN1 hi_b rden_i hi_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series, static path
XHIN2 hi_s1 MARGIN1 hi_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series, static path
XHIN3 hi_s2 margin0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series, static path
XHIP1 hi_b rden_i VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XHIP2 hi_b MARGIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XHIP3 hi_b margin0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XSELHIN SEL_HI hi_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one reference select TG
XSELHIP SEL_HI hi_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to the fall

* NORMAL SELECT
XEQN1 margin_eq MARGIN1 eq_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, static path
XEQN2 eq_s1 margin0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, static path
XEQN3 margin_eq margin1_b eq_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, static path
XEQN4 eq_s2 MARGIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, static path
XEQP1 eq_p MARGIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, static path
XEQP2 eq_p margin0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, static path
XEQP3 margin_eq margin1_b eq_p VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, static path
XEQP4 margin_eq MARGIN0 eq_p VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, static path
XNOMN1 nom_b rden_i nom_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, static path
XNOMN2 nom_s1 margin_eq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, static path
XNOMP1 nom_b rden_i VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XNOMP2 nom_b margin_eq VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static path
XSELNOMN SEL_NOM nom_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one reference select TG
XSELNOMP SEL_NOM nom_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to the fall

* CLOCK GATE
XCLKGN1 clk_b CLK clkg_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, fast strobe path
XCLKGN2 clkg_s1 rden_i VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, fast strobe path
XCLKGP1 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast strobe path
XCLKGP2 clk_b rden_i VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast strobe path
XCLKIN CLKI clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 70 fF latch clock under 200 ps
XCLKIP CLKI clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; rise matched to the fall, three 4 um fingers on their own diffusions to fit the row

.ends read_control
