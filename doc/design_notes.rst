Design notes
============

Each entry is a design attempt that missed a target or a limit, with the cause and the fix.
Figures are schematic figures from ``signoff sim`` runs of the named bench or a block bench, unless stated.

Integrator 1, well forward bias
-------------------------------

The first replica for the gate bias of the bulk-driven mirror was three devices of the input device's size at one unit of current, a current density 6.75 times below the input devices'.
The wells settled 0.41 to 0.46 V under vdd_sw, against the 0.2 to 0.25 V that the junction leakage allows.
The body effect under forward bias is weaker than the linear estimate used for the sizing.
One replica device (a density ratio of 2.25) gives 0.22 V at ss_cold, 0.23 V at tt and 0.25 V at ff_hot.

Integrator 2, well forward bias
-------------------------------

With input devices 2.5 um wide, integrator 2's wells sat only 0.17 V under vdd_sw although the density ratio was close to integrator 1's.
The 2.5 um devices fall in another width bin of the pfet_01v8_lvt model than the 5 um replica.
Every mirror and replica device is now 5 um wide, which gives 0.18 V.

Integrator 1, DC gain at ss_cold
--------------------------------

The first cut had a 0.5 um cascode on the mirror output and gave 38.7 dB at tt and 30.9 dB at ss_cold (block bench with bias stand-ins).
The short cascode had a gm ro of only 13, so the PMOS side limited the node resistance to about 14 MOhm.
A 2 um cascode on the old cascode bias pushed the mirror device into triode (0.06 V across it) and its gain fell.
With the cascode bias diode lengthened to 6 um, the mirror device keeps 0.13 to 0.18 V and the gain rose to 47.7 dB at tt, but only to 33 dB at ss_cold.
At ss_cold the common-mode level of 0.63 V left the cascode 0.14 V.
The common-mode sense devices were shortened from 8 um to 3 um, which lowers the level by 55 mV and leaves the transconductor's tail 0.12 V.
The ``integrator`` bench, with every load attached, now gives 49.4 dB at tt, 40.1 dB at ss_cold and 51.6 dB at ff_hot.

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
