* esphal halving bench
*-----------------------------------------------------------------------
* halving.sp : A's charge through the first shares, one sample
*-----------------------------------------------------------------------
* The first conversion after reset is read. A+ and A- hold the reference
* after cycle 1 and share with B in phase 1 of cycles 2 to 6. Each held
* value is read in phase 2, after the share switch and the bottom plates
* have opened, so their charge is in it. The summing-node error is read at
* the end of each dump, 1 ns before its phase ends.

.include ../spice/pixel.sp
.include ../spice/macro.sp
.include ../spice/column.sp
.include macro_bench.sp
.param vin=0.3

.save v(xdut.xcol.xint.ap) v(xdut.xcol.xint.an) v(xdut.xcol.snp) v(xdut.xcol.snn)
.tran 1n {first_cycle + 880n}
.meas tran held0 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at={first_cycle + 249n}
.meas tran held1 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at={first_cycle + 350n}
.meas tran held2 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at={first_cycle + 475n}
.meas tran held3 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at={first_cycle + 600n}
.meas tran held4 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at={first_cycle + 725n}
.meas tran held5 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at={first_cycle + 850n}
.meas tran node_error2 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at={first_cycle + 374n}
.meas tran node_error3 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at={first_cycle + 499n}
.meas tran node_error4 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at={first_cycle + 624n}
.meas tran node_error5 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at={first_cycle + 749n}
.meas tran node_error6 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at={first_cycle + 874n}
.end
