magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 2000 0 2400 400
<< nmos >>
rect 160 1000 240 1100
rect 760 1000 840 1100
rect 160 200 240 300
rect 760 200 840 300
rect 1600 0 1700 200
<< psubdiff >>
rect 100 840 300 900
rect 700 840 900 900
rect 100 40 300 100
rect 700 40 900 100
rect -400 -400 1400 -300
rect -400 1500 1400 1600
rect -400 -300 -300 1500
rect 1300 -300 1400 1500
<< isosubstrate >>
rect 0 800 400 1200
rect 600 800 1000 1200
rect 0 0 400 400
rect 600 0 1000 400
<< labels >>
flabel isosubstrate 0 800 400 1200 0 FreeSans 160 0 0 0 core_0.SUBA
flabel isosubstrate 600 800 1000 1200 0 FreeSans 160 0 0 0 core_0.SUBB
flabel isosubstrate 0 0 400 400 0 FreeSans 160 0 0 0 core_0.SUBB
flabel isosubstrate 600 0 1000 400 0 FreeSans 160 0 0 0 core_0.SUBA
<< end >>
