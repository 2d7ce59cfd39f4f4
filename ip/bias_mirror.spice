.subckt bias_mirror VDD VSS IBIAS EN ENB SNF SNR VBP VBPC

* INPUT BRANCH
* The mirror unit is pfet_01v8 w=4 l=1 at 5 uA, its length from the sizer. Every mirror and
* cascode device is a whole number of these fingers, so the 2:30 ratio is a finger count.
XMin VBP_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 2 units, 10 uA in
XMinc VBP VBPC VBP_S VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; cascode, same density as the mirror
XMbias_tn VBP EN IBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the IBIAS pin in standby
XMbias_tp VBP ENB IBIAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pin sits near 0.5 V, so both halves of the TG conduct

* CASCODE BIAS
* VBPC sits one overdrive below a cascode's gate, so the mirror keeps about 0.25 V of VSD.
* The NMOS reference feed has no cascode on purpose. Its current starts VBPC, so a cascode
* here, biased from VBPC, would let the whole bias stay off after RDEN rises.
XMnref_p VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 unit, 5.7 uA at its larger VSD
XMnref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NMOS reference for the bleeds, long L for matching
XMcas VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/5 of the unit W/L at the unit current, one overdrive more VSG
XMcas_n VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA, copy of the NMOS reference

* READ BRANCHES
XMfuse FUSE_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=30 ad=18.56 as=18.56 pd=137.3 ps=137.3 ; 30 units, 150 uA
XMfusec FUSE_D VBPC FUSE_S VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=30 ad=18.56 as=18.56 pd=137.3 ps=137.3 ; cascode
XMref REF_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=30 ad=18.56 as=18.56 pd=137.3 ps=137.3 ; 30 units, matches the fuse branch
XMrefc REF_D VBPC REF_S VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=30 ad=18.56 as=18.56 pd=137.3 ps=137.3 ; cascode

* CLAMPS
XMclampf FUSE_D VCLAMP SNF VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; wide for a small VGS swing from 150 to 50 uA, size from the sizer
XMclampr REF_D VCLAMP SNR VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; matches the fuse clamp

* BLEEDS
XMbleedf SNF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.58 ps=22.58 ; 9x the reference, 51 uA keeps the clamp on with an open fuse
XMbleedr SNR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.58 ps=22.58 ; matches the fuse bleed

* CLAMP GATE
* VCLAMP = VGS of a replica at the clamp's density + 25 uA x Rclamp. The replica's source sits
* near the sense level, so its body effect matches the clamps', and Rclamp is the same poly as
* the reference taps, so the ceiling follows the res corner.
XMclampb CLB_S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 5 units, 25 uA
XMclampbc VCLAMP VBPC CLB_S VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; cascode
XMreplica VCLAMP VCLAMP REP_S VSS sky130_fd_pr__nfet_01v8 w=5.333 l=0.5 ad=1.547 as=1.547 pd=11.25 ps=11.25 ; 1/6 of a clamp at 1/6 of its current
XRclamp REP_S VSS sky130_fd_pr__res_generic_po w=1 l=362.6 ; 18.5 kOhm, puts the ceiling above the margin-high level
XCclamp VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF, a column change moves VCLAMP by about 10 mV

* STANDBY
XMoff_vbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror off
XMoff_vbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bleeds off
XMoff_clamp VCLAMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps off, no path into the array
* The sense nodes are held low in standby. Left floating they leak up to about 0.8 V, and the
* first selected open fuse would take that charge when RDEN rises.
XMoff_snf SNF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense node low in standby
XMoff_snr SNR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the fuse side

* WIRE LOADS
Cwire_snf SNF VSS 50f ; estimated wire load
Cwire_snr SNR VSS 50f ; estimated wire load

.ends bias_mirror
