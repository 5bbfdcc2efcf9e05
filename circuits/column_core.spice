* Column core: precharge, 4:1 mux, sense amplifier, tap strings and injector
.subckt column_core BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_B3 PRE_B2 PRE_B1 PRE_B0 SEL_B3 SEL_B2 SEL_B1 SEL_B0
+ SAE OUT OUTB CODE4 CODE3 CODE2 CODE1 CODE0 INJ_EN ITEST VDDP VSS SUBA SUBB VSUB

* precharge
XP0 BL0 BLB0 PRE_B0 VDDP precharge
XP1 BL1 BLB1 PRE_B1 VDDP precharge
XP2 BL2 BLB2 PRE_B2 VDDP precharge
XP3 BL3 BLB3 PRE_B3 VDDP precharge

* column mux
XM0 BL0 BLB0 DL DLB SEL_B0 VDDP column_mux
XM1 BL1 BLB1 DL DLB SEL_B1 VDDP column_mux
XM2 BL2 BLB2 DL DLB SEL_B2 VDDP column_mux
XM3 BL3 BLB3 DL DLB SEL_B3 VDDP column_mux

* sense amplifier
XSA DL DLB SAE OUT OUTB VDDP VSS SUBA SUBB VSUB sense_amp

* offset injection on the critical column
XTS VDDP t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ITEST VSUB tap_string

* reference string, bottom end open
XTR VDDP r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 rend VSUB tap_string

XINJ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 BL0 BLB0
+ CODE4 CODE3 CODE2 CODE1 CODE0 INJ_EN VDDP VSS injector

* data lines, 12 um across the four columns to the latch
Cwdl DL VSS 3f
Cwdlb DLB VSS 3f
.ends
