* ------------------------------------------------------------------
* haylet_ota.spice  Fully differential two-stage Miller OTA
* ------------------------------------------------------------------

.subckt haylet_ota avdd avss pd vcm ibias inp inn outp outn m5 m5_b

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* The bias block's constant-gm current follows 1/R of the filter's
* poly. The input pair runs in weak inversion, so its gm follows 1/R
* too, and GBW = gm1/(2 pi Cc) with MIM Cc follows 1/(R C) like the
* filter pole. Every current below is mirrored from ibias.

xmb    ibias ibias avss  avss sky130_fd_pr__nfet_01v8     w=4   l=2          ad=1.16  as=1.16  pd=8.58   ps=8.58   $ reference diode, same as the bias bench stand-in

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------
* The header cuts the leakage of the wide LVT second stage, which is
* the largest path from avdd at ff_hot with its gates at avdd.

xinvp  pdb   pd    avdd  avdd sky130_fd_pr__pfet_01v8     w=1   l=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58   $ minimum, static
xinvn  pdb   pd    avss  avss sky130_fd_pr__nfet_01v8     w=1   l=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58   $ minimum, static
xsib   ibias pd    avss  avss sky130_fd_pr__nfet_01v8     w=1   l=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58   $ mirror gates to avss
xscm   cmfb  pdb   avdd  avdd sky130_fd_pr__pfet_01v8     w=1   l=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58   $ loads off
xsref  cmref pdb   avdd  avdd sky130_fd_pr__pfet_01v8     w=1   l=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58   $ error amplifier off
xsg1   g1    pdb   avdd  avdd sky130_fd_pr__pfet_01v8     w=1   l=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58   $ second stage off
xsg2   g2    pdb   avdd  avdd sky130_fd_pr__pfet_01v8     w=1   l=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58   $ second stage off
xhd    avdd2 pd    avdd  avdd sky130_fd_pr__pfet_01v8     w=30  l=0.35       ad=8.7   as=8.7   pd=60.58  ps=60.58  $ wide, so its drop is small beside the headroom

* ------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------
* The loads carry all of the first-stage current under cmfb, and the
* bleeds pull g1 and g2 low when the pair is off. Together they leave
* no stable state with the outputs at a rail, which fixed loads had.

xmt    tailc ibias avss  avss sky130_fd_pr__nfet_01v8     w=16  l=2          ad=4.64  as=4.64  pd=32.58  ps=32.58  $ four times the reference
xmtc   tail  ibias tailc avss sky130_fd_pr__nfet_01v8_lvt w=40  l=1          ad=11.6  as=11.6  pd=80.58  ps=80.58  $ cascode, LVT leaves Vds for xmt
xm1    g1    inp   tail  avss sky130_fd_pr__nfet_01v8_lvt w=100 l=4   nf=10  ad=29    as=29    pd=200.58 ps=200.58 $ weak inversion, large area for flicker
xm2    g2    inn   tail  avss sky130_fd_pr__nfet_01v8_lvt w=100 l=4   nf=10  ad=29    as=29    pd=200.58 ps=200.58 $ weak inversion, large area for flicker

xl1    g1    cmfb  avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=12  l=3   nf=2   ad=3.48  as=3.48  pd=25.16  ps=25.16  $ Vdsat under Vsg of xm5 at ff_hot, two fingers among xd1 and xd2
xl2    g2    cmfb  avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=12  l=3   nf=2   ad=3.48  as=3.48  pd=25.16  ps=25.16  $ Vdsat under Vsg of xm6 at ff_hot, two fingers among xd1 and xd2
xbl1   g1    ibias avss  avss sky130_fd_pr__nfet_01v8     w=1   l=16         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ small beside the loads, long for low noise
xbl2   g2    ibias avss  avss sky130_fd_pr__nfet_01v8     w=1   l=16         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ small beside the loads, long for low noise

* ------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------

xm5    outp  g1    avdd2 avdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1.2 nf=12  ad=41.76 as=41.76 pd=288.58 ps=288.58 $ weak inversion for gm, L for gain
xm6    outn  g2    avdd2 avdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1.2 nf=12  ad=41.76 as=41.76 pd=288.58 ps=288.58 $ weak inversion for gm, L for gain
xm7    outp  ibias avss  avss sky130_fd_pr__nfet_01v8     w=88  l=4   nf=8   ad=25.52 as=25.52 pd=176.58 ps=176.58 $ sets gm2 for the phase margin
xm8    outn  ibias avss  avss sky130_fd_pr__nfet_01v8     w=88  l=4   nf=8   ad=25.52 as=25.52 pd=176.58 ps=176.58 $ sets gm2 for the phase margin

* ------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------
* Rz is poly like the filter and sits above 1/gm2 at every corner,
* so the zero stays in the left half plane. Bottom plates on outp, outn.
* Cc is three 22.2 um units of the capacitor array a side, 3.00 pF at
* tt (0.999 pF a unit, passives bench). Against 2.61 pF of the one
* 36 um plate before, the second stage and Rz keep their sizes.
* 1/gm2 doubles in the 5 kHz mode as the current halves, so Rz is two
* equal units a side, and a transmission gate shorts the second unit
* in the 10 kHz mode. The zero then scales with gm2 in both modes.

xrz1_0 g1    zm1   avss sky130_fd_pr__res_high_po_1p41 l=90                                                     $ left-half-plane zero
xrz1_1 zm1   z1    avss sky130_fd_pr__res_high_po_1p41 l=90                                                     $ second unit, 5 kHz mode
xrz2_0 g2    zm2   avss sky130_fd_pr__res_high_po_1p41 l=90                                                     $ left-half-plane zero
xrz2_1 zm2   z2    avss sky130_fd_pr__res_high_po_1p41 l=90                                                     $ second unit, 5 kHz mode
xsz1n  zm1   m5_b  z1    avss sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58  $ helps the PMOS where g1 sits low
xsz1p  zm1   m5    z1    avdd sky130_fd_pr__pfet_01v8_lvt w=48  l=0.35 nf=8  ad=13.92 as=13.92 pd=96.58  ps=96.58  $ carries the on-resistance, g1 sits near avdd less Vsg of xm5
xsz2n  zm2   m5_b  z2    avss sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58  $ matches xsz1n
xsz2p  zm2   m5    z2    avdd sky130_fd_pr__pfet_01v8_lvt w=48  l=0.35 nf=8  ad=13.92 as=13.92 pd=96.58  ps=96.58  $ matches xsz1p
xcc1_0 z1    outp  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ three array units a side set GBW with gm1
xcc1_1 z1    outp  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ array unit, as the capacitor array draws it
xcc1_2 z1    outp  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ array unit, as the capacitor array draws it
xcc2_0 z2    outn  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ three array units a side set GBW with gm1
xcc2_1 z2    outn  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ array unit, as the capacitor array draws it
xcc2_2 z2    outn  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ array unit, as the capacitor array draws it

* ------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------
* The error amplifier's diode on the sense side is cmfb, so a high
* output common mode lowers cmfb and raises g1 and g2. The bypass
* capacitors carry the sense past the poly's own capacitance.

xrs1_0  outp  s1_1  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ 15 array units of 362.6 um a side
xrs1_1  s1_1  s1_2  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_2  s1_2  s1_3  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_3  s1_3  s1_4  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_4  s1_4  s1_5  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_5  s1_5  s1_6  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_6  s1_6  s1_7  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_7  s1_7  s1_8  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_8  s1_8  s1_9  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_9  s1_9  s1_10 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_10 s1_10 s1_11 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_11 s1_11 s1_12 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_12 s1_12 s1_13 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_13 s1_13 s1_14 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs1_14 s1_14 cms   avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_0  outn  s2_1  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ 15 array units of 362.6 um a side
xrs2_1  s2_1  s2_2  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_2  s2_2  s2_3  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_3  s2_3  s2_4  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_4  s2_4  s2_5  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_5  s2_5  s2_6  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_6  s2_6  s2_7  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_7  s2_7  s2_8  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_8  s2_8  s2_9  avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_9  s2_9  s2_10 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_10 s2_10 s2_11 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_11 s2_11 s2_12 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_12 s2_12 s2_13 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_13 s2_13 s2_14 avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xrs2_14 s2_14 cms   avss sky130_fd_pr__res_high_po_1p41 l=362.6                                                 $ array unit
xcs1   cms   outp  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ one array unit, common-mode phase margin
xcs2   cms   outn  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                                     $ one array unit, common-mode phase margin

xme    etail ibias avss  avss sky130_fd_pr__nfet_01v8     w=8   l=2          ad=2.32  as=2.32  pd=16.58  ps=16.58  $ twice the reference
xe1    cmfb  cms   etail avss sky130_fd_pr__nfet_01v8_lvt w=4   l=4          ad=1.16  as=1.16  pd=8.58   ps=8.58   $ gm holds the output common mode within 4 mV
xe2    cmref vcm   etail avss sky130_fd_pr__nfet_01v8_lvt w=4   l=4          ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matches xe1
xd1    cmfb  cmfb  avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=6.25 l=3         ad=1.81  as=1.81  pd=13.08  ps=13.08  $ output common mode -0.7 to +3.0 mV from vcm against xl1, room for a falling avdd
xd2    cmref cmref avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=6.25 l=3         ad=1.81  as=1.81  pd=13.08  ps=13.08  $ matches xd1

.ends haylet_ota
