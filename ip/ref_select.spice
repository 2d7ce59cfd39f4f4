.subckt ref_select VDD VSS SNR SEL_LO SEL_NOM SEL_HI

* Each tap has its own path with the fuse path's devices in the fuse path's order: select TG
* (as the column mux's common TG), column TG held on, access NMOS held on, resistor.

* SELECT INVERTERS
XSELLOBN sel_lo_b SEL_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static select
XSELLOBP sel_lo_b SEL_LO VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static select
XSELNOMBN sel_nom_b SEL_NOM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static select
XSELNOMBP sel_nom_b SEL_NOM VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static select
XSELHIBN sel_hi_b SEL_HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static select
XSELHIBP sel_hi_b SEL_HI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static select

* 500 OHM TAP
XTSLON SNR SEL_LO lo_1 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; as the common TG of the column mux
XTSLOP SNR sel_lo_b lo_1 VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; as the common TG of the column mux
XTCLON lo_1 VDD lo_2 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; replica column TG, on
XTCLOP lo_1 VSS lo_2 VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; replica column TG, on
XACCLO lo_2 VDD lo_3 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; replica access NMOS, on
XRLO lo_3 VSS sky130_fd_pr__res_generic_po w=4 l=40.91 ; 500 Ohm, wider for matching at the smallest signal

* 2 KOHM TAP
XTSNOMN SNR SEL_NOM nom_1 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; as the common TG of the column mux
XTSNOMP SNR sel_nom_b nom_1 VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; as the common TG of the column mux
XTCNOMN nom_1 VDD nom_2 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; replica column TG, on
XTCNOMP nom_1 VSS nom_2 VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; replica column TG, on
XACCNOM nom_2 VDD nom_3 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; replica access NMOS, on
XRNOM nom_3 VSS sky130_fd_pr__res_generic_po w=2 l=80.66 ; 2 kOhm

* 4 KOHM TAP
XTSHIN SNR SEL_HI hi_1 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; as the common TG of the column mux
XTSHIP SNR sel_hi_b hi_1 VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; as the common TG of the column mux
XTCHIN hi_1 VDD hi_2 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; replica column TG, on
XTCHIP hi_1 VSS hi_2 VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; replica column TG, on
XACCHI hi_2 VDD hi_3 VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; replica access NMOS, on
XRHI hi_3 VSS sky130_fd_pr__res_generic_po w=2 l=161.33 ; 4 kOhm

.ends ref_select
