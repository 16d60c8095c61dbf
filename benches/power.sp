* esphal power bench
*-----------------------------------------------------------------------
* power.sp : supply power over one conversion frame
*-----------------------------------------------------------------------
* The frame of the first conversion after the reset is measured. The bench
* current and the references come from outside the
* supply and are not counted; the sequencer runs as logic and its own power
* is not simulated.

.include ../spice/pixel.sp
.include ../spice/macro.sp
.include ../spice/column.sp
.include macro_bench.sp
.param vin=0.2

.save i(bvdd)
.tran 1n {first_cycle + 1.51u}
.meas tran supply_a avg i(bvdd) from={first_cycle} to={first_cycle + 1.5u}
.meas tran total_mw param='-supply_a * vdd * 1e3'
.end
