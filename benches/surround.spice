* napvhf in its surroundings: 100 ohm differential source, mixer load, code and enable drivers
* A deck adds vsupply (from {vdd}), vsource (half the differential EMF), ven and vb7 .. vb0.

xdut inp inn outp outn b7 b6 b5 b4 b3 b2 b1 b0 en vdd 0 napvhf

* 100 ohm differential source, driven antiphase from vsource
esource sourcen 0 sourcep 0 -1
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* mixer input, 0.5 pF per side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1

* code and enable drivers, CMOS levels behind 1 kohm
rb7 d7 b7 1k
rb6 d6 b6 1k
rb5 d5 b5 1k
rb4 d4 b4 1k
rb3 d3 b3 1k
rb2 d2 b2 1k
rb1 d1 b1 1k
rb0 d0 b0 1k
ren den en 1k
