..
   ---------------------------------------------------------------------------
   failures.rst : design failures met while building esphal
   ---------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, its cause and the fix. They are listed in the
order they were met. Every figure comes from the schematic netlists; the
entries name their runs. Run R1 is the sign-off run named in the README.

1. Cosimulation stalled at the first time point
-----------------------------------------------

The sequencer's cosimulation wrapper first had one 55-bit output vector. The
transient never left t = 0 once any bit from 8 to 31 of that vector toggled,
and bits above 31 were never updated. The cause lies in ngspice's Icarus shim
(ivlng) with wide vectors. The wrapper now has one 1-bit port for every
signal, which Icarus maps by declaration order.

2. No operating point for the whole macro
-----------------------------------------

The macro at full supply has capacitor plates with no DC path and metastable
latches, so the operating point failed even after gmin and source stepping.
Every transient of the macro now starts from a 200 ns supply ramp, with a
1 TOhm shunt from each node (the simulator's rshunt option) for the floating
plates, and the sequencer holds reset for 14 cycles while the bias, the
common-mode loops and the null settle.

3. Time reversal in the Icarus shim
-----------------------------------

With CLK, RST_N and the decision brought into Icarus through threshold
bridges, ngspice rejected time steps after Icarus had already seen an edge,
and the shim reported a time reversal. Icarus cannot step back. The sequencer
is now clocked from a digital copy of CLK, and every analog input reaches it
through a digital register clocked 20 ns after each rising edge, so Icarus
sees inputs only at digital events. The decision is stable from about 2 ns
after the strobe to the next strobe, so the register does not change what
the sequencer decides.

4. Transient too slow for continuous integration
------------------------------------------------

A first conversion took about 290 s of CPU in a batch run of the macro at
tt. ngspice lowers the truncation tolerance to 1 whenever XSPICE devices are
present, which tripled the number of time points. The benches now set
xtrtol=7, the value ngspice uses without them: the first 0.8 us of the same
deck then took 80 s instead of 130 s at the same reltol of 1e-4.

5. Transfer sign of the CDS capacitors
--------------------------------------

As first wired, CSR on the non-inverting summing node and CSS on the
inverting one gave an output of -(VRST - VSIG) - 0.25 V, because charge
taken from a summing node raises the opposite output. CSR now sits on the
inverting node (snn) and CSS on the non-inverting one (snp), which gives
(VRST - VSIG) - 0.25 V with the subtracting first dump.

6. Pixel step frozen on CF
--------------------------

With the CF reset switches closed only in phase 1 of cycle 1, the pixel line
was still settling (512 mV against 500 mV) when CF entered the loop, and the
rest of its step was integrated on CF. The unity-gain connection now lasts
through both phases of cycle 1 and opens after CSS's bottom plate, as the
timing plan says.

7. First conversion after reset reads high
------------------------------------------

At tt the first conversion after RST_N read about 3 LSB (1.5 mV) above the
later ones, for the same input, in a steered diagnostic run of seven
conversions; the
later conversions repeated within 0.05 LSB, dark row or bright. The cause is
not found yet: the null, CAZ and the reference buses all start from their
reset state in that conversion. Every steered run now converts and discards
one conversion after the reset, and the cause stays open.

8. Settling of the CDS transfer
-------------------------------

In a steered diagnostic run at tt, three conversions (100.5, 614.4 and
1007.5 LSB) read 1.4 LSB below the line through their end points at mid
scale, and the halving bench at tt without mismatch showed 122 uV still on
the summing nodes at the end of the first dump. In that dump the transfer current of
CSR and CSS runs through the two bottom switches and the top-plate short in
series, and the tops meet near 0.55 V, where a 1 um transmission gate is
weakest, so the transfer settled with a time constant near 10 ns and a
residue that depends on the input. The bottom switches were made 2 um/4 um
and the top short 6 um/12 um; their charge lands on the tops or, for the
bottom switches, is the same at every input.

9. Summing-node error carried on B
----------------------------------

After the transfer fix, the same steered diagnostic run still read 0.93
LSB below the line through the end points at mid scale. Halving runs at tt
without mismatch at three inputs (signoff sim with vin at 0.05, 0.3 and
0.49 V) show why: the halving error of the later
steps moves with the input (step 4 reads +0.017 % at 0.05 V and -0.086 % at
0.49 V), and the summing nodes hold 22 to 75 uV at the end of each dump.
With an OTA gain of about 74 dB the nodes sit at the output divided by the
gain, and B keeps that voltage, with the dump's sign, into the next share,
so A halves a slightly wrong charge. The fix is the OTA gain that the
specification asks for, at least 80 dB; it is the next step for the
integrator and stays open with the OTA gain row.

10. Null leaves a large summing-node error on mismatch samples
--------------------------------------------------------------

On the 20 mismatch samples of the halving bench in run R1 the summing nodes
held 32 to 334 uV at the end of a dump, against 22 uV without mismatch and
about 11 uV in the budget, and the halving error reached 0.06 to 0.70 %. The OTA's offset is therefore not nulled to the plan's level.
The null circuit itself has not been probed on a mismatch sample yet: the
auxiliary loop's settling in the 62 ns null phase, the 1/16 update and the
charge of the null switches are the first suspects. It stays open with the
halving ratio row.

11. Offset moves with temperature and supply
--------------------------------------------

In run R1, after a trim at 27 C and 1.2 V on each process, the nine codes
at the other corners were off by up to 4 LSB (ff_cold) to 45 LSB (ss_cold),
and on every mismatch sample the residual offset at -20 C lay more than 8
trim steps away. CSR samples VRST against VCM, and CSS takes VSIG on the summing node,
which in unity gain sits at the OTA's output common mode. The plan takes
their difference as a constant offset that the trim removes, but the SC
CMFB holds the output common mode only to a mirror-ratio error (down to
-24 mV at ss_cold), and that error moves with temperature and supply. The
fix is a common-mode loop without a static error (an integrating CMFB, or
a replica that references CSR to the same common mode as CSS); it stays
open with the transfer and residual offset rows.
