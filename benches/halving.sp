* esphal halving bench
*-----------------------------------------------------------------------
* halving.sp : A's charge through the first shares, one sample
*-----------------------------------------------------------------------
* A+ and A- hold the reference after cycle 1 and share with B in phase 1
* of cycles 2 to 6. Each held value is read in phase 2, after the share
* switch and the bottom plates have opened, so their charge is in it. The
* summing-node error is read at the end of each dump.

.include ../spice/pixel.sp
.include ../spice/macro.sp
.include ../spice/column.sp
.include macro_bench.sp
.param vin=0.3 first_cycle=937.5n

.save v(xdut.xcol.xint.ap) v(xdut.xcol.xint.an) v(xdut.xcol.snp) v(xdut.xcol.snn)
.tran 1n 1.8175u
.meas tran held0 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at=1.1865u
.meas tran held1 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at=1.2875u
.meas tran held2 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at=1.4125u
.meas tran held3 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at=1.5375u
.meas tran held4 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at=1.6625u
.meas tran held5 find par('v(xdut.xcol.xint.ap)-v(xdut.xcol.xint.an)') at=1.7875u
.meas tran node_error2 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at=1.3115u
.meas tran node_error3 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at=1.4365u
.meas tran node_error4 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at=1.5615u
.meas tran node_error5 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at=1.6865u
.meas tran node_error6 find par('v(xdut.xcol.snp)-v(xdut.xcol.snn)') at=1.8115u
.end
