* Undrawn rows of one bitline pair, four RC sections
.subckt bitline_rows BLN BLBN BLF BLBF BG BGB VSS rows=48

* Each section lumps rows/4 access devices per bitline into one off device.
* Drain junctions are shared by two cells, so half a drain a cell.
* Wire: 2.7 um row pitch on met2 with its neighbours, 1.0 fF and 2.4 ohm a cell
* (1.6 um of cell and four wordline tracks).
.param wsec={rows*0.105}
.param adsec={rows*0.105*0.14}
.param pdsec={rows*0.25*0.69}
.param cwsec={rows*0.25*1.0f}
.param rwsec={rows*0.25*2.4}

* section 1, nearest the sense amplifier
XA1 BLN VSS BG VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
XB1 BLBN VSS BGB VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
CwA1 BLN VSS {cwsec/2}
CwB1 BLBN VSS {cwsec/2}
RwA1 BLN bl1 {rwsec}
RwB1 BLBN blb1 {rwsec}
CwA1f bl1 VSS {cwsec/2}
CwB1f blb1 VSS {cwsec/2}

* section 2
XA2 bl1 VSS BG VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
XB2 blb1 VSS BGB VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
RwA2 bl1 bl2 {rwsec}
RwB2 blb1 blb2 {rwsec}
CwA2 bl2 VSS {cwsec}
CwB2 blb2 VSS {cwsec}

* section 3
XA3 bl2 VSS BG VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
XB3 blb2 VSS BGB VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
RwA3 bl2 bl3 {rwsec}
RwB3 blb2 blb3 {rwsec}
CwA3 bl3 VSS {cwsec}
CwB3 blb3 VSS {cwsec}

* section 4, next to the drawn rows
XA4 bl3 VSS BG VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
XB4 blb3 VSS BGB VSS sky130_fd_pr__nfet_01v8 w={wsec} l=0.15 ad={adsec} as={adsec} pd={pdsec} ps={pdsec}
RwA4 bl3 BLF {rwsec}
RwB4 blb3 BLBF {rwsec}
CwA4 BLF VSS {cwsec}
CwB4 BLBF VSS {cwsec}
.ends
