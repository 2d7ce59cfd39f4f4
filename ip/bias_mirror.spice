.subckt bias_mirror VDD VSS IBIAS EN ENB SEL_HI SNF SNR VBP VBPC

* INPUT BRANCH
* The mirror unit is pfet_01v8 w=4 l=1 at 5 uA, its length from the sizer. Every mirror and
* cascode device is a whole number of these fingers, so each ratio is a finger count.
XMin VBP_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 2 units, 10 uA in
XMinc VBP VBPC VBP_S VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; cascode, same density as the mirror
XMbias_tn VBP EN IBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the IBIAS pin in standby
XMbias_tp VBP ENB IBIAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pin sits near 0.5 V, so both halves of the TG conduct

* CASCODE BIAS
* VBPC sits one overdrive below a cascode's gate, so the mirror keeps about 0.25 V of VSD.
* The NMOS reference feed has no cascode on purpose. Its current starts VBPC, so a cascode
* here, biased from VBPC, would let the whole bias stay off after RDEN rises.
XMnref_p VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 unit, 5.7 uA at its larger VSD
XMnref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; NMOS reference for the bleeds, W/L 4 for a small overdrive, so the bleeds stay saturated near the margin-low sense level
XMcas VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/5 of the unit W/L at the unit current, one overdrive more VSG
XMcas_n VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA, copy of the NMOS reference

* READ BRANCHES
* 200 uA a branch against a 102 uA bleed keeps the clamp current within 2:1 from the trip to an
* open fuse, which bounds the clamp's VGS swing and so the open-fuse voltage.
XMfuse FUSE_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=24.36 as=24.36 pd=180.2 ps=180.2 ; 40 units, 200 uA
XMfusec FUSE_D VBPC FUSE_S VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=24.36 as=24.36 pd=180.2 ps=180.2 ; cascode
XMref REF_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=24.36 as=24.36 pd=180.2 ps=180.2 ; 40 units, matches the fuse branch
XMrefc REF_D VBPC REF_S VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=24.36 as=24.36 pd=180.2 ps=180.2 ; cascode

* CLAMPS
XMclampf FUSE_D VCLAMP SNF VSS sky130_fd_pr__nfet_01v8 w=96 l=0.35 nf=24 ad=15.08 as=15.08 pd=111.5 ps=111.5 ; near weak inversion, small VGS swing from 200 to 102 uA
XMclampr REF_D VCLAMP SNR VSS sky130_fd_pr__nfet_01v8 w=96 l=0.35 nf=24 ad=15.08 as=15.08 pd=111.5 ps=111.5 ; matches the fuse clamp

* BLEEDS
XMbleedf SNF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=2 nf=18 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; 18 units, 102 uA, 98 uA reach the fuse
XMbleedr SNR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=2 nf=18 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; matches the fuse bleed

* MARGIN-HIGH CENTRING
* The margin-high trip is k times the 4 kOhm tap, k the ratio of the tap's current to the fuse's.
* The tap rises 16% from -40 to 125 C, so k must fall with temperature: about 1.05 cold and 0.9
* hot. A splitter shares 20 uA between a weak-inversion diode and a poly resistor of the taps'
* kind. The resistor takes VGS/R, which falls with temperature and with the poly corner, and the
* diode takes the rest. At margin-high the reference side gets a fixed source from the mirror and
* loses a copy of the diode current, so the tap gets extra current that is largest cold and at res
* low, where the tap is smallest.
XMspl_p SPL_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 4 units, 20 uA into the splitter
XMspl_pc SPL VBPC SPL_S VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; cascode
XMspl SPL SPL VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=12.18 as=12.18 pd=96.9 ps=96.9 ; wide, so weak inversion and a steep VGS against temperature
XRspl SPL VSS sky130_fd_pr__res_generic_po w=1 l=880 ; about 44 kOhm, 12 uA of the 20 at tt and 27 C
XMspl_off SPL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; splitter low in standby
XMsel_hi_bn SEL_HI_B SEL_HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static
XMsel_hi_bp SEL_HI_B SEL_HI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static
XMctr_src CTR_SS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 5 units, 25 uA fixed source
XMctr_srcc CTR_SD VBPC CTR_SS VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; cascode
XMctr_swp SNR SEL_HI_B CTR_SD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; switch, on only at margin-high
XMctr_sink CTR_D SPL VSS VSS sky130_fd_pr__nfet_01v8 w=270 l=1 nf=54 ad=39.2 as=39.2 pd=303.8 ps=303.8 ; 54 fingers of the splitter diode's 16, about 26 uA at tt
XMctr_sw SNR SEL_HI CTR_D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; switch, on only at margin-high

* CLAMP GATE
* VCLAMP = VGS of a replica at the clamp's density + the replica current x (a quarter-size copy of
* the reference path's switches + Rclamp). The replica stack follows the margin-high reference path
* through the res corner and the switch resistance. Its current is 25 uA less most of the splitter
* diode's current, about the share of that current which the reference tap loses at margin-high,
* so the ceiling also follows the margin-high sense level through temperature and keeps one small
* step above it, which holds the open fuse down.
XMclampb CLB_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 5 units, 25 uA
XMclampbc VCLAMP VBPC CLB_S VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; cascode
XMcl_trk VCLAMP SPL VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 nf=14 ad=10.66 as=10.66 pd=84.79 ps=84.79 ; 14 fingers of the splitter diode's 16, about the share of its current that the reference tap loses
XMreplica VCLAMP VCLAMP REP_S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74 ; 1/8 of a clamp at 1/8 of its current
XMrep_sn REP_S VDD REP_1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter of a select TG
XMrep_sp REP_S VSS REP_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; quarter of a select TG
XMrep_cn REP_1 VDD REP_2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter of a column TG
XMrep_cp REP_1 VSS REP_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; quarter of a column TG
XMrep_acc REP_2 VDD REP_3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter of an access NMOS
XRclamp REP_3 VSS sky130_fd_pr__res_generic_po w=2 l=1169.57 ; 58 tap units, about 29 kOhm, with the ceiling's step above the margin-high sense level about 50 mV at every corner
* Cclamp is drawn as four 22.6 x 22.6 um MIM units, a common-centroid square.
XCclamp_0 VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 ; 4 pF in all: a column-change kick of about 10 mV, and VCLAMP up well inside the normal t_EN
XCclamp_1 VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 ; a quarter of Cclamp
XCclamp_2 VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 ; a quarter of Cclamp
XCclamp_3 VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 ; a quarter of Cclamp

* STANDBY
XMoff_vbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror off
XMoff_vbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bleeds off
XMoff_clamp VCLAMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps off, no path into the array
* The sense nodes are held low in standby. Left floating they leak up to about 0.8 V, and the
* first selected open fuse would take that charge when RDEN rises.
XMoff_snf SNF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense node low in standby
XMoff_snr SNR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the fuse side

.ends bias_mirror
