Design notes
============

Each entry is a design attempt that missed a target or a limit, with the cause and the fix.
All figures are schematic figures.
Those named with a bench of ``signoff/curwake.toml`` come from ``signoff sim`` runs of that bench.
Those from a "block bench with bias stand-ins" come from short operating-point and AC decks that were run while sizing and are not kept in the project, so they can differ slightly from the project's benches.
The DAC matching figure comes from ``benches/dac.sp``, which is not part of the configuration.

Integrator 1, well forward bias
-------------------------------

The first replica for the gate bias of the bulk-driven mirror was three devices of the input device's size at one unit of current, a current density 6.75 times below the input devices'.
The wells settled 0.41 to 0.46 V under vdd_sw (block bench with bias stand-ins), against the 0.2 to 0.25 V that the junction leakage allows.
The body effect under forward bias is weaker than the linear estimate used for the sizing.
One replica device (a density ratio of 2.25) gives 0.22 V at ss_cold, 0.23 V at tt and 0.25 V at ff_hot at the operating point (block bench with bias stand-ins).

Integrator 2, well forward bias
-------------------------------

With input devices 2.5 um wide, integrator 2's wells sat only 0.17 V under vdd_sw (block bench with bias stand-ins) although the density ratio was close to integrator 1's.
The 2.5 um devices fall in another width bin of the pfet_01v8_lvt model than the 5 um replica.
Every mirror and replica device is now 5 um wide, which gives 0.18 V.

Integrator 1, DC gain at ss_cold
--------------------------------

The first cut had a 0.5 um cascode on the mirror output and gave 38.7 dB at tt and 30.9 dB at ss_cold (block bench with bias stand-ins).
The short cascode had a gm ro of only 13, so the PMOS side limited the node resistance to about 14 MOhm.
A 2 um cascode on the old cascode bias pushed the mirror device into triode (0.06 V across it) and its gain fell.
With the cascode bias diode lengthened to 6 um, the mirror device keeps 0.13 to 0.18 V and the gain rose to 47.7 dB at tt, but only to 33 dB at ss_cold (block bench).
At ss_cold the common-mode level of 0.63 V left the cascode 0.14 V.
The common-mode sense devices were shortened from 8 um to 3 um, which lowers the level by 55 mV and leaves the transconductor's tail 0.12 V.
The ``integrator`` bench, with every load attached, then gave 49.4 dB at tt, 40.1 dB at ss_cold and 51.6 dB at ff_hot on nominal devices.
After the change to the common-mode correction below, the whole ``signoff run`` reads 46.2 to 48.1 dB over 10 mismatch samples at tt.

Wake bench, bias error read at one instant
------------------------------------------

The first ``wake`` run read 49.6% of bias error at tt.
The replica currents were read at the instant valid rises, which is a DAC edge, and the DAC switching moves the bias lines within a cycle.
The figure was the kick, not the settling.
The replicas are now averaged over one clock period at valid and 40 us later.

Kit limits met on the way
-------------------------

- pfet_01v8_lvt has no model under L = 0.35 um, so a 0.15 um length fails with "could not find a valid modelname".
- The bias generator's reference diode, plain, left its cascoded copies 4.6% off (10% on the PMOS side) because their drain voltages differed. The diode is now a low-voltage-cascoded diode.
- The trapezoidal method gave false microampere pin currents after pd edges in the ``startup`` bench, which uses gear.
- The retiming flip-flop's slave at first took its input from the master node, and its charge flipped the master as the clock fell. The slave is now fed from buffered copies.
- The comparator's SR latch at first loaded the latch unevenly with the previous decision, which biased the 10 nA case. Inverters now sit between them.

DAC unit matching
-----------------

The NMOS unit (nfet_01v8_lvt, 5 um by 16 um) gives about 0.9% of current mismatch (1 sigma, 20 samples of the ``dac`` bench at tt) against a first-cut target of 0.5%.
The target is not a limit of the specification; the stream mean rows carry its effect.
Four devices per unit, two in series and two in parallel, would about halve it; 20 um is the longest length that the kit's models allow.

Stream mean with mismatch, bench reference
------------------------------------------

The first ``dc`` run with 10 mismatch samples at tt read stream mean errors up to 0.039 FS, and 0.023 FS even on nominal devices.
The errors had the sign of a gain error in most samples.
The bench reference was a plain pfet_01v8 mirror from a diode at a larger drain voltage, which delivered about 0.96 uA, and its own devices took part in the mismatch draw.
Both are bench errors, not the macro's, because full scale is defined by the delivered reference.
The reference is now copied through a cascoded replica (0.9997 uA at tt), and every loop bench scales its input to the current that the reference actually delivers.
The same 10 samples then read at most 0.016 FS at both signs.

Integrator 1, common-mode level during reset
--------------------------------------------

With one fixed unit sink on each output branch, the wells held at vdd_sw during reset cut the mirror output current below that sink, and the common-mode level of the integrating nodes collapsed to 0.16 V.
At release it jumped back by 0.35 V, and the coupling kicked vbn by 4 mV, so the ``wake`` bench read up to 8.7% of bias error at valid.
The common-mode correction now carries the whole output-branch current, which keeps the level within 15 mV through reset.
The remaining kick from the first DAC edges settles in about a microsecond, so valid waits five decisions after the first (SETTLE in the sequencer), and the bias error at valid is 0.14 to 0.46%.
Enable to valid became 31.6 cycles instead of 26.6, still inside the 32-cycle goal.
The higher correction current raised the common-mode level by 14 mV, and integrator 1's DC gain at ss_cold fell from 40.3 to 38.3 dB (block bench with bias stand-ins).

Integrator 1, well swing at the DAC edges
-----------------------------------------

The input wells are the mirror's input nodes, with an impedance of about 1/gmb (100 to 150 kOhm).
Each DAC1 edge steps their current by up to 1 uA, so the wells move by about 0.1 V around their 0.22 V of forward bias.
The ``wake`` bench reads a peak forward bias of 0.32 V at ff_hot after valid, and 0.50 V in the release transient.
This is above the 0.2 to 0.25 V that the plan set for the junction leakage, and it is not fixed yet.
A larger gmb (more mirror current or wider forward bias) or a slower DAC edge would reduce it.

Chopper rate
------------

The plan chopped integrator 1 at fs/16.
At each chopper edge the input wells recharge and lose a charge of about 2(u - v) tau, so with edges every eight cycles the DAC waveform is sampled into the band.
A ``sine`` run at tt (schematic, 4096 cycles, -3 dBFS) with the sequencer compiled for CHOP_HALF = 8 read 47.4 dB.
The chopper now toggles at every DAC update (CHOP_HALF = 1), and the same bench reads 65.1 dB.
Both runs still drove a fixed 0.354 uA input against a reference that delivered about 0.96 uA.
With the input scaled to the delivered reference, the ``sine`` bench of the whole ``signoff run`` reads 69.1 dB.

Integrator scaling against the synthesis
----------------------------------------

Integrator 1's output current is scaled to 0.427 of full scale per unit of the first state, so that DAC2 is one unit (k2 x 0.427 x 1 uA = 1/3 uA).
Its unity current-gain frequency must then be 0.427 k1 fs / (2 pi) = 39.9 kHz; the block bench with bias stand-ins gave 38.6 to 40.2 kHz over the corners with six 28 um by 28 um MIM units.
Integrator 2 was sized for g2 = 1 and 0.88 MHz, but the same kind of bench gave 0.99 to 1.05 MHz, so g2 is about 1.2 and the direct path through DAC0 is about 20% weaker than the synthesis asks.
The loop tolerates this, as the ``sine`` and ``dc`` benches show; the capacitor has not been trimmed to it yet, and the model will take the measured value.

Bias lines that no block uses
-----------------------------

The bias generator still makes vbp and vcp for PMOS unit sources, but the integrators and the comparator derive their own PMOS biases, so only the start-up follower uses vcp.
The PMOS diode branch behind vbp draws 1 uA, about 1 uW at tt.
It is left in until the blocks settle, because the ``startup`` bench checks replicas on those lines; removing it, or having the integrators take their cascode gate from vcp, is the next clean-up of the bias.
