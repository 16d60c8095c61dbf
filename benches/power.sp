* esphal power bench
*-----------------------------------------------------------------------
* power.sp : supply power over one conversion frame
*-----------------------------------------------------------------------
* The frame of conversion 1 is measured, after the reset and one whole
* conversion. The bench current and the references come from outside the
* supply and are not counted; the sequencer runs as logic and its own power
* is not simulated.

.include ../spice/pixel.sp
.include ../spice/macro.sp
.include ../spice/column.sp
.include macro_bench.sp
.param vin=0.2 first_cycle=937.5n

.save i(bvdd)
.tran 1n 3.9475u
.meas tran supply_a avg i(bvdd) from=2.4375u to=3.9375u
.meas tran total_mw param='-supply_a * vdd * 1e3'
.end
