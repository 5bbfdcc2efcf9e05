* Substrate network and logic aggressor for the benches, not part of the IP
*
* The lumped network follows Adan et al., Electromagnetic Coupling Effects in RFCMOS
* Circuits (Section II, Fig. 2, and Section III, Fig. 4): C0 from the switching node
* into the substrate beside the logic, Rp and Cp from there to ground, and lateral Rc
* and Cc on to the victim. Plain R and C are used because this models the substrate.
*
* Floorplan (first cut, not drawn yet), in um with the origin at the pair centre:
*   Latch NMOS halves, each nfet_01v8 W = 3, L = 0.5, as a 2 x 2 common-centroid quad
*   (ABBA read over two rows). Each finger group is 3 (x) by 2 (y), centres 3.5 apart
*   in x (0.5 gap) and 3 apart in y (1 gap):
*     A1 (-1.75, +1.5)   B1 (+1.75, +1.5)
*     B2 (-1.75, -1.5)   A2 (+1.75, -1.5)
*   P+ guard ring tied to VSUB, 1.5 from the outer edges of the quad.
*   Accelerator logic: the aggressor's switching patch, 5 x 5, centred at (-22, -6),
*   about 20 from the pair. Its tap cells are 14 apart along hd rows of 2.72 height.
*   Unguarded case: no ring, the nearest VSUB taps are a 10 x 0.5 strip at x = +15.
*
* Material values:
*   rho, p-substrate       10 ohm cm = 1e5 ohm um (usual lightly doped p bulk, and the
*                          wafer of the reference, Section I; the PDK gives no bulk value)
*   eps, silicon           11.7 x 8.854e-18 F/um, so rho eps = 10.4 ps
*   Rsh, p-well            3816 ohm/sq (PDK sw_pw_rs)
*   N+/p-well junction     0.831 fF/um2 and 0.0864 fF/um sidewall (PDK nfet_01v8 cjs, cjsws)
*   n-well/p-sub junction  0.09 fF/um2 (PDK sw_nw_pw_cj)
*   M1 over field          about 0.04 fF/um for a minimum wire, plate and fringe
*
* Formulas:
*   Spreading between two surface contacts of equivalent radius a1, a2 (a = sqrt(area/pi))
*   at distance d in a half-space: R = rho/(4 a1) + rho/(4 a2) - rho/(pi d).
*   Logic patch a = 2.82 (rho/4a = 8.86 k), finger group a = 1.38 (rho/4a = 18.09 k),
*   tap strip a = 1.26 (rho/4a = 19.82 k).
*   Every bulk resistor R has its dielectric capacitance rho eps / R in parallel.
*   A grounded P+ barrier raises Rc by 1.5 and cuts Cc by 10 (the reference's Section III
*   table, 73 to 110 ohm and 10 to 1 fF), which we apply to the guarded paths.

* Lateral paths into the pair, one per finger group
*   group  d to logic  Rc = 26.95k - rho/(pi d)  Cc = 10.4 ps/Rc  guarded: 1.5 Rc, Cc/10
*   A1     21.59       25.48k                    0.407 fF         38.22k, 0.041 fF
*   A2     24.17       25.64k                    0.404 fF         38.45k, 0.040 fF
*   B1     24.91       25.67k                    0.403 fF         38.51k, 0.040 fF
*   B2     20.74       25.42k                    0.408 fF         38.13k, 0.041 fF

.subckt substrate_guarded AGG SUBA SUBB VSUB VSS

* Logic side
* C0 is the inv_4 NMOS drains (two strips 0.65 x 0.5, 0.65 um2 and 2 um of free edge,
* 0.831 x 0.65 + 0.0864 x 2 = 0.71 fF) plus 20 um of AGG wire (0.8 fF).
C0 AGG LOGIC 1.51f
* Rp runs 7 um each way to the tap cells through the half-row p-well, 1.4 um wide:
* 3816 x 7/1.4 / 2 = 9.54 k. Cp is the logic n-well junction (12.5 um2 x 0.09 fF/um2 =
* 1.13 fF) plus rho eps / Rp (1.09 fF).
Rp LOGIC VSS 9.54k
Cp LOGIC VSS 2.21f

* Logic to finger groups, across the ring
Rc_a1 LOGIC SUBA 38.22k
Cc_a1 LOGIC SUBA 0.041f
Rc_a2 LOGIC SUBA 38.45k
Cc_a2 LOGIC SUBA 0.040f
Rc_b1 LOGIC SUBB 38.51k
Cc_b1 LOGIC SUBB 0.040f
Rc_b2 LOGIC SUBB 38.13k
Cc_b2 LOGIC SUBB 0.041f

* Groups to the ring
* Every group is a corner of the quad and faces the ring along 3 + 2 = 5 um across a
* 1.5 um gap of p-well: 3816 x 1.5/5 = 1.14 k.
Rring_a1 SUBA VSUB 1.14k
Rring_a2 SUBA VSUB 1.14k
Rring_b1 SUBB VSUB 1.14k
Rring_b2 SUBB VSUB 1.14k

* Between the halves
* Row neighbours face along 2 um across 0.5 um (3816 x 0.5/2 = 954), row-to-row
* neighbours along 3 um across 1 um (3816 x 1/3 = 1.27 k).
Rab_top SUBA SUBB 954
Rab_bottom SUBA SUBB 954
Rab_left SUBA SUBB 1.27k
Rab_right SUBA SUBB 1.27k
.ends

.subckt substrate_unguarded AGG SUBA SUBB VSUB VSS

* Logic side, as in the guarded network
C0 AGG LOGIC 1.51f
Rp LOGIC VSS 9.54k
Cp LOGIC VSS 2.21f

* Logic to finger groups, open substrate
Rc_a1 LOGIC SUBA 25.48k
Cc_a1 LOGIC SUBA 0.407f
Rc_a2 LOGIC SUBA 25.64k
Cc_a2 LOGIC SUBA 0.404f
Rc_b1 LOGIC SUBB 25.67k
Cc_b1 LOGIC SUBB 0.403f
Rc_b2 LOGIC SUBB 25.42k
Cc_b2 LOGIC SUBB 0.408f

* Groups to the distant taps
* Half-space spreading to the strip at x = +15: 18.09k + 19.82k - rho/(pi d), with
* d = 16.75 for the left groups (A1, B2) and 13.25 for the right ones (A2, B1).
Rtap_a1 SUBA VSUB 36.01k
Ctap_a1 SUBA VSUB 0.288f
Rtap_a2 SUBA VSUB 35.50k
Ctap_a2 SUBA VSUB 0.292f
Rtap_b1 SUBB VSUB 35.50k
Ctap_b1 SUBB VSUB 0.292f
Rtap_b2 SUBB VSUB 36.01k
Ctap_b2 SUBB VSUB 0.288f

* Between the halves, as in the guarded network
Rab_top SUBA SUBB 954
Rab_bottom SUBA SUBB 954
Rab_left SUBA SUBB 1.27k
Rab_right SUBA SUBB 1.27k
.ends

* Accelerator logic edge
* The inv_4 drives a fanout of four inv_4 inputs and 20 um of wire, a typical loaded
* logic node. The load outputs are left open.
.subckt aggressor IN AGG VDD VSS
Xdriver IN VSS VSS VDD VDD AGG sky130_fd_sc_hd__inv_4
Xload1 AGG VSS VSS VDD VDD load1 sky130_fd_sc_hd__inv_4
Xload2 AGG VSS VSS VDD VDD load2 sky130_fd_sc_hd__inv_4
Xload3 AGG VSS VSS VDD VDD load3 sky130_fd_sc_hd__inv_4
Xload4 AGG VSS VSS VDD VDD load4 sky130_fd_sc_hd__inv_4
Cw_agg AGG VSS 2f
.ends
