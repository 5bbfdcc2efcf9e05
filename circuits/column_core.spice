* Column core: precharge, 4:1 mux, sense amplifier, tap strings and injector switches
.include precharge.spice
.include column_mux.spice
.include sense_amp.spice
.include tap_string.spice
.include injector.spice
.subckt column_core BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_B3 PRE_B2 PRE_B1 PRE_B0 SEL_B3 SEL_B2 SEL_B1 SEL_B0
+ SAE OUT OUTB SELECT15_B SELECT14_B SELECT13_B SELECT12_B SELECT11_B SELECT10_B SELECT9_B SELECT8_B
+ SELECT7_B SELECT6_B SELECT5_B SELECT4_B SELECT3_B SELECT2_B SELECT1_B SELECT0_B
+ PULL_BL_B PULL_BLB_B ITEST VDDP VSS SUBA SUBB VSUB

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
XTS VDDP t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ITEST VSUB tap_string

* reference string, bottom end open
XTR VDDP r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 rend VSUB tap_string

XINJ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 BL0 BLB0
+ SELECT0_B SELECT1_B SELECT2_B SELECT3_B SELECT4_B SELECT5_B SELECT6_B SELECT7_B
+ SELECT8_B SELECT9_B SELECT10_B SELECT11_B SELECT12_B SELECT13_B SELECT14_B SELECT15_B
+ PULL_BL_B PULL_BLB_B VDDP injector

.ends
