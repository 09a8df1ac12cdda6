* Operating point hints for the AC benches: the bias lines, the common modes and the node
* lines of the running filter. Without them the direct iteration never converges at
* slow, and a quarter of the codes fall through gmin stepping to source stepping, 50 to
* 200 times the iterations. Start-up from zero is the startup and function benches'
* part, and they do not include this file.
.nodeset v(xdut.vbn)=0.81 v(xdut.vpb)=0.70 v(xdut.xbias.pg)=0.72 v(xdut.xbias.ng)=0.72
.nodeset v(xdut.vcm)=1.0 v(xdut.vcmi)=1.06 v(xdut.vk)=0.51
.nodeset v(xdut.ap)=1.0 v(xdut.an)=1.0 v(outp)=1.0 v(outn)=1.0
