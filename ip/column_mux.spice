.subckt column_mux VDD VSS A0 A1 A2 A3 EN SNF BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

* ADDRESS BUFFERS
* Every gate from here to the TGs is skewed so that a deselect edge is faster than a select
* edge: the old column opens before the new one closes. Logic PMOS are drawn at l=0.25 for
* ff_hot standby leakage.
XA0BN a0_b A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA0BP a0_b A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late
XA0TN a0_t a0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA0TP a0_t a0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late
XA1BN a1_b A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA1BP a1_b A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late
XA1TN a1_t a1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA1TP a1_t a1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late
XA2BN a2_b A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA2BP a2_b A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late
XA2TN a2_t a2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA2TP a2_t a2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late
XA3BN a3_b A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA3BP a3_b A3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late
XA3TN a3_t a3_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong fall, deselect first
XA3TP a3_t a3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak rise, select late

* LOW PREDECODE
XPLO0N1 pre_lo0_b EN plo0_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO0N2 plo0_s1 a1_b plo0_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO0N3 plo0_s2 a0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO0P1 pre_lo0_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO0P2 pre_lo0_b a1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO0P3 pre_lo0_b a0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO0IN pre_lo0 pre_lo0_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPLO0IP pre_lo0 pre_lo0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select
XPLO1N1 pre_lo1_b EN plo1_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO1N2 plo1_s1 a1_b plo1_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO1N3 plo1_s2 a0_t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO1P1 pre_lo1_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO1P2 pre_lo1_b a1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO1P3 pre_lo1_b a0_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO1IN pre_lo1 pre_lo1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPLO1IP pre_lo1 pre_lo1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select
XPLO2N1 pre_lo2_b EN plo2_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO2N2 plo2_s1 a1_t plo2_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO2N3 plo2_s2 a0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO2P1 pre_lo2_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO2P2 pre_lo2_b a1_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO2P3 pre_lo2_b a0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO2IN pre_lo2 pre_lo2_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPLO2IP pre_lo2 pre_lo2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select
XPLO3N1 pre_lo3_b EN plo3_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO3N2 plo3_s1 a1_t plo3_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO3N3 plo3_s2 a0_t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPLO3P1 pre_lo3_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO3P2 pre_lo3_b a1_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO3P3 pre_lo3_b a0_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPLO3IN pre_lo3 pre_lo3_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPLO3IP pre_lo3 pre_lo3_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select

* HIGH PREDECODE
XPHI0N1 pre_hi0_b a3_b phi0_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI0N2 phi0_s1 a2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI0P1 pre_hi0_b a3_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI0P2 pre_hi0_b a2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI0IN pre_hi0 pre_hi0_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPHI0IP pre_hi0 pre_hi0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select
XPHI1N1 pre_hi1_b a3_b phi1_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI1N2 phi1_s1 a2_t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI1P1 pre_hi1_b a3_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI1P2 pre_hi1_b a2_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI1IN pre_hi1 pre_hi1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPHI1IP pre_hi1 pre_hi1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select
XPHI2N1 pre_hi2_b a3_t phi2_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI2N2 phi2_s1 a2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI2P1 pre_hi2_b a3_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI2P2 pre_hi2_b a2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI2IN pre_hi2 pre_hi2_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPHI2IP pre_hi2 pre_hi2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select
XPHI3N1 pre_hi3_b a3_t phi3_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI3N2 phi3_s1 a2_t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XPHI3P1 pre_hi3_b a3_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI3P2 pre_hi3_b a2_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XPHI3IN pre_hi3 pre_hi3_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong fall, fast deselect
XPHI3IP pre_hi3 pre_hi3_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak rise, slow select

* BIT LINE HOLD
* Each bit line that is not selected is held at VSS through its XPD. Left floating, a word line's
* rising edge couples through the access NMOS into the bit line and its fuse, which reached 0.62 V
* on a 1 MOhm fuse at ss, 1.98 V, -40 C.

* COMMON TG
XTCN snf_mux VDD SNF VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the reference select TG
XTCP snf_mux VSS SNF VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the reference select TG

* COLUMN 0
XCOL0N1 col0_b pre_lo0 col0_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL0N2 col0_s1 pre_hi0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL0P1 col0_b pre_lo0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL0P2 col0_b pre_hi0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL0N sel0 col0_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL0P sel0 col0_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB0N sel0_b sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB0P sel0_b sel0 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD0 BL0 sel0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN0 BL0 sel0 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP0 BL0 sel0_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 1
XCOL1N1 col1_b pre_lo1 col1_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL1N2 col1_s1 pre_hi0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL1P1 col1_b pre_lo1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL1P2 col1_b pre_hi0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL1N sel1 col1_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL1P sel1 col1_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB1N sel1_b sel1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB1P sel1_b sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD1 BL1 sel1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN1 BL1 sel1 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP1 BL1 sel1_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 2
XCOL2N1 col2_b pre_lo2 col2_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL2N2 col2_s1 pre_hi0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL2P1 col2_b pre_lo2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL2P2 col2_b pre_hi0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL2N sel2 col2_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL2P sel2 col2_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB2N sel2_b sel2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB2P sel2_b sel2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD2 BL2 sel2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN2 BL2 sel2 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP2 BL2 sel2_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 3
XCOL3N1 col3_b pre_lo3 col3_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL3N2 col3_s1 pre_hi0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL3P1 col3_b pre_lo3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL3P2 col3_b pre_hi0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL3N sel3 col3_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL3P sel3 col3_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB3N sel3_b sel3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB3P sel3_b sel3 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD3 BL3 sel3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN3 BL3 sel3 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP3 BL3 sel3_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 4
XCOL4N1 col4_b pre_lo0 col4_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL4N2 col4_s1 pre_hi1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL4P1 col4_b pre_lo0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL4P2 col4_b pre_hi1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL4N sel4 col4_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL4P sel4 col4_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB4N sel4_b sel4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB4P sel4_b sel4 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD4 BL4 sel4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN4 BL4 sel4 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP4 BL4 sel4_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 5
XCOL5N1 col5_b pre_lo1 col5_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL5N2 col5_s1 pre_hi1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL5P1 col5_b pre_lo1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL5P2 col5_b pre_hi1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL5N sel5 col5_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL5P sel5 col5_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB5N sel5_b sel5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB5P sel5_b sel5 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD5 BL5 sel5_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN5 BL5 sel5 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP5 BL5 sel5_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 6
XCOL6N1 col6_b pre_lo2 col6_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL6N2 col6_s1 pre_hi1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL6P1 col6_b pre_lo2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL6P2 col6_b pre_hi1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL6N sel6 col6_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL6P sel6 col6_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB6N sel6_b sel6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB6P sel6_b sel6 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD6 BL6 sel6_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN6 BL6 sel6 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP6 BL6 sel6_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 7
XCOL7N1 col7_b pre_lo3 col7_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL7N2 col7_s1 pre_hi1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL7P1 col7_b pre_lo3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL7P2 col7_b pre_hi1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL7N sel7 col7_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL7P sel7 col7_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB7N sel7_b sel7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB7P sel7_b sel7 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD7 BL7 sel7_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN7 BL7 sel7 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP7 BL7 sel7_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 8
XCOL8N1 col8_b pre_lo0 col8_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL8N2 col8_s1 pre_hi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL8P1 col8_b pre_lo0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL8P2 col8_b pre_hi2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL8N sel8 col8_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL8P sel8 col8_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB8N sel8_b sel8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB8P sel8_b sel8 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD8 BL8 sel8_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN8 BL8 sel8 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP8 BL8 sel8_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 9
XCOL9N1 col9_b pre_lo1 col9_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL9N2 col9_s1 pre_hi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL9P1 col9_b pre_lo1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL9P2 col9_b pre_hi2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL9N sel9 col9_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL9P sel9 col9_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB9N sel9_b sel9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB9P sel9_b sel9 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD9 BL9 sel9_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN9 BL9 sel9 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP9 BL9 sel9_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 10
XCOL10N1 col10_b pre_lo2 col10_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL10N2 col10_s1 pre_hi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL10P1 col10_b pre_lo2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL10P2 col10_b pre_hi2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL10N sel10 col10_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL10P sel10 col10_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB10N sel10_b sel10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB10P sel10_b sel10 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD10 BL10 sel10_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN10 BL10 sel10 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP10 BL10 sel10_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 11
XCOL11N1 col11_b pre_lo3 col11_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL11N2 col11_s1 pre_hi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL11P1 col11_b pre_lo3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL11P2 col11_b pre_hi2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL11N sel11 col11_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL11P sel11 col11_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB11N sel11_b sel11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB11P sel11_b sel11 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD11 BL11 sel11_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN11 BL11 sel11 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP11 BL11 sel11_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 12
XCOL12N1 col12_b pre_lo0 col12_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL12N2 col12_s1 pre_hi3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL12P1 col12_b pre_lo0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL12P2 col12_b pre_hi3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL12N sel12 col12_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL12P sel12 col12_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB12N sel12_b sel12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB12P sel12_b sel12 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD12 BL12 sel12_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN12 BL12 sel12 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP12 BL12 sel12_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 13
XCOL13N1 col13_b pre_lo1 col13_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL13N2 col13_s1 pre_hi3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL13P1 col13_b pre_lo1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL13P2 col13_b pre_hi3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL13N sel13 col13_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL13P sel13 col13_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB13N sel13_b sel13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB13P sel13_b sel13 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD13 BL13 sel13_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN13 BL13 sel13 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP13 BL13 sel13_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 14
XCOL14N1 col14_b pre_lo2 col14_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL14N2 col14_s1 pre_hi3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL14P1 col14_b pre_lo2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL14P2 col14_b pre_hi3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL14N sel14 col14_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL14P sel14 col14_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB14N sel14_b sel14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB14P sel14_b sel14 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD14 BL14 sel14_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN14 BL14 sel14 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP14 BL14 sel14_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

* COLUMN 15
XCOL15N1 col15_b pre_lo3 col15_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL15N2 col15_s1 pre_hi3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak stack, slow select
XCOL15P1 col15_b pre_lo3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XCOL15P2 col15_b pre_hi3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, fast deselect
XSEL15N sel15 col15_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong fall, fast deselect
XSEL15P sel15 col15_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak rise, slow select
XSELB15N sel15_b sel15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak fall, PMOS closes late
XSELB15P sel15_b sel15 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; strong rise, PMOS opens early
XPD15 BL15 sel15_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, holds the unselected bit line at VSS
XTN15 BL15 sel15 snf_mux VSS sky130_fd_pr__nfet_01v8 w=32 nf=4 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; matches the replica column TG
XTP15 BL15 sel15_b snf_mux VDD sky130_fd_pr__pfet_01v8 w=16 nf=2 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; matches the replica column TG

.ends column_mux
