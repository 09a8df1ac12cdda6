* Switch-side plates of both banks, bits 0 to 7 of lines p and n, one list a bank
.control
set plates_a = (
+ v(xdut.xbanka.plate_p0) v(xdut.xbanka.plate_p1) v(xdut.xbanka.plate_p2) v(xdut.xbanka.plate_p3)
+ v(xdut.xbanka.plate_p4) v(xdut.xbanka.plate_p5) v(xdut.xbanka.plate_p6) v(xdut.xbanka.plate_p7)
+ v(xdut.xbanka.plate_n0) v(xdut.xbanka.plate_n1) v(xdut.xbanka.plate_n2) v(xdut.xbanka.plate_n3)
+ v(xdut.xbanka.plate_n4) v(xdut.xbanka.plate_n5) v(xdut.xbanka.plate_n6) v(xdut.xbanka.plate_n7)
+ )
set plates_b = (
+ v(xdut.xbankb.plate_p0) v(xdut.xbankb.plate_p1) v(xdut.xbankb.plate_p2) v(xdut.xbankb.plate_p3)
+ v(xdut.xbankb.plate_p4) v(xdut.xbankb.plate_p5) v(xdut.xbankb.plate_p6) v(xdut.xbankb.plate_p7)
+ v(xdut.xbankb.plate_n0) v(xdut.xbankb.plate_n1) v(xdut.xbankb.plate_n2) v(xdut.xbankb.plate_n3)
+ v(xdut.xbankb.plate_n4) v(xdut.xbankb.plate_n5) v(xdut.xbankb.plate_n6) v(xdut.xbankb.plate_n7)
+ )
save $plates_a $plates_b
.endc
