* Operating point hints for the AC benches: the bias lines, the common modes and the node
* lines of the running filter at slow (a hand operating point, schematic). Without them
* the direct iteration never converges at slow, and a quarter of the codes fall through
* gmin stepping to source stepping, 50 to 200 times the iterations. Start-up from zero is
* the startup and function benches' part, and they do not include this file.
.nodeset v(xdut.vbn)=0.83 v(xdut.vpb)=0.67 v(xdut.xbias.pg)=0.80 v(xdut.xbias.ng)=0.48
.nodeset v(xdut.vcm)=1.05 v(xdut.vcmi)=1.16 v(xdut.vk)=0.52 v(xdut.hold)=0
.nodeset v(xdut.ap)=1.05 v(xdut.an)=1.05 v(outp)=1.03 v(outn)=1.03
