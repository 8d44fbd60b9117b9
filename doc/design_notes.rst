Design notes
============

Each entry is a design attempt that missed a target or a limit, with the cause and the fix.
Figures are schematic figures unless they are called extracted.
Those named with a bench of ``signoff/curwake.toml`` come from ``signoff sim`` runs of that bench.
Those from a "block bench with bias stand-ins" come from short operating-point and AC decks that were run while sizing and are not kept in the project, so they can differ slightly from the project's benches.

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

Input well forward bias
-----------------------

The input wells are the mirror's input nodes, with an impedance of about 1/gmb (100 to 150 kOhm).
Each DAC1 edge steps their current by up to 1 uA, so the wells move by about 0.1 V around their 0.22 V of forward bias.
The plan asked for 0.2 to 0.25 V, which the first build missed (0.32 V at ff_hot after valid, 0.50 V at the pd edge).
The limit is now set from what the forward bias costs.
The ``junction`` bench (ff_hot, one input device of w = 5 um, l = 2 um) gives 0.117 nA of source-to-well junction current at 300 mV, and the kit's vertical pnp scaled to the source area adds 0.0015 nA of base current, which also leaves the well.
The current grows about e-fold every 40 mV.
Each well carries three such devices, so 3 nA (0.003 FS of stream mean if it were all on one well) is reached at 386 mV, and 350 mV costs 1.2 nA or 0.0012 FS (``junction`` bench, ff_hot).
The rows ``well_forward_run`` and ``well_forward_wake`` hold the peak forward bias at every corner to 350 mV.

At the pd edge the old header switched vdd_sw from 29 mV to the supply in 0.5 ns, and a ``wake`` run from a discharged macro at tt read 564 mV of forward bias, because the well hold switches drag the 2 pF input pins behind vdd_sw.
The header gate now falls slowly through four series nfet_01v8_lvt of l = 20 um into a 0.2 pF MIM capacitor to vdd_sw, so vdd_sw rises over 0.31 to 0.85 us, and the forward bias at power-up is 10 to 113 mV.
A first version of the slow gate left vdd_sw floating in power-down, and the gate's rise at the pd edge coupled 116 mV onto it through the capacitor.
A minimum-size nfet now discharges vdd_sw while pd is high.
A single long nfet as the pull-down drew 2.3 to 3.2 uA and, against the header's own gate capacitance, gave a rise of only a few tens of nanoseconds.
The ``wake`` bench now reads 292 to 335 mV over the whole wake-up and 288 to 325 mV from valid on (ss_cold to ff_hot).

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
Integrator 2 is scaled through g2 = 2 pi f_u Ts k0 / k2, where f_u is its unity current-gain frequency with every load, because one DAC unit is k2 units of the first state and k0 units of the comparator input.
The target f_u is 879 kHz.
With a floating part of 8 um by 8 um the ``g2`` bench read g2 = 1.142 at tt, so the direct path through DAC0 was about 14% weaker than the synthesis asks.
A 9 um by 9 um floating part gives 1.011 at tt, 0.968 at ss_cold and 0.989 at ff_hot.

Bias lines that no block uses
-----------------------------

The bias generator made vbp and vcp for PMOS unit sources, but the integrators and the comparator derive their own PMOS biases, and only the start-up follower uses vcp.
The PMOS diode branch behind vbp drew 1 uA that nothing used, so it is removed, and vbp is held at vdd_sw by a minimum pfet.
The ``startup`` bench judges vcp only as alive, because its uncascoded units run 1 to 5% high and only gate the start-up follower.

Integrator 1, gain in operation
-------------------------------

The ``integrator`` bench of the first build swept a DC input with the chopper parked and read 46 to 48 dB.
In operation the output chopper swaps yp and yn between the plates at every DAC update, and their capacitance carries part of the state across, which acts as a leak of about Cy / C1 per cycle.
With the sense gates, the correction cascodes and 1 um switches on yp and yn (about 20 to 25 fF) that leak is 0.2 to 0.26% per cycle, and the gain falls toward 30 dB.
The common-mode sense gates now sit on the plates, the four output switches are minimum size, and the output chopper takes break-before-make phases from two cross-coupled NOR gates, because the complementary drive shorted zp to zn through yp and yn at each edge.

The gain in operation must come from a transient, and the first attempt fitted one step response (the output's slope and its decay, averaged over whole chopper periods).
It gave -63 to 50 dB over 10 samples at tt, because over the 250 nA swing needed to see the decay the transconductor's compression and a slow drift of the offset were as large as the leak, and the fitted leak took either sign.
The bench now closes a slow servo around the block (the filtered output current is fed back to the input pins) and reads the output and net input currents, each averaged over whole chopper and DAC periods, at two input levels.
The signed ratio of their changes is the DC gain, and the servo makes it insensitive to the offset.
The first version of this bench read 41.6 dB at tt, 32.1 dB at ss_cold and 43.1 dB at ff_hot on the schematic, and 36.6 to 43.9 dB over 10 samples at tt.
With the extracted block (whole run of a734bf8) it reads 41.9, 34.5 and 41.9 dB, and 36.2 to 46.8 dB over the samples.
On the schematic with the final sizes but no wire loads (whole run of 9312b1b) the leak is so small that two of the ten samples read -61 and -63 dB, a signed gain of about -1100 to -1400.
A rerun with reltol 1e-4 moved one of them to +79 dB and the other to -79 dB, so the leak of those samples lies under the bench's resolution and its sign is set by mismatch, which the extracted block's wiring hides with a positive leak of its own.

Integrator 1, common-mode loop at a balanced point
--------------------------------------------------

Once the ``stability`` bench nulled the differential state, integrator 1's common-mode loop read 32.1, 34.2 and 30.4 deg at tt, ss_cold and ff_hot, against 45 deg.
The earlier 69 to 71 deg came from a railed point, where one sense device was nearly off and the loop gain halved.
The loop has about 55 dB of gain and crossed unity near 15 MHz, close to the poles of the sense and correction mirrors, and with ideal bias lines the margin was still about 29 deg.
A grounded 20 um by 20 um MIM capacitor on each plate (0.8 pF) now sets the dominant pole, and the loop crosses at 1.7 to 2.0 MHz with 82 to 84 deg on the schematic, and 71 to 75 deg with the extracted block (whole run of a734bf8).
They add 0.4 pF to the 9.4 pF differential capacitance.

Integrator 2 fault
------------------

The first planted fault in integrator 2 took the correction sinks' gate from the sense diode instead of the correction mirror, which turns the common-mode loop to positive feedback.
The plates then rail, the loop has no unity crossing, and the bench ends without a figure, which is a crash and not a catch.
The planted fault is now a wiring slip that ties C2's grounded halves across the plates, so the common-mode loop loses its dominant pole and the ``stability`` bench reads 13.6 deg at tt.

Comparator bench driver
-----------------------

A first try drove the comparator from integrator 2 in operation, held at a differential state by a slow and a fast bench servo into its wells.
With a 140 ns window the wells were pushed to vdd_sw and drifted after the window closed, and with a 315 ns window the input at the decision missed its target (329 nA instead of 100 nA).
The bench now keeps its current steps but loads the comparator's inputs with integrator 2 held in reset and DAC0 with both switches off, which is the output impedance that the loop presents.
DAC0 is parked off because a few percent of its 1/3 uA would swamp the 10 nA case.
The delay at 0.1 uA is 8.1, 10.4 and 7.9 ns at tt, ss_cold and ff_hot, against 7.0, 9.0 and 6.5 ns with the old 100 MOhm and 0.2 pF sources.

Integrator 1 layout
-------------------

The drawn block is placed in rows by ``layout/curwake_integrator1.py``, with one met3 track per net in a channel above each row.
Its first placement read 28.2 dB in the ``integrator`` bench at tt (extracted), against 41.6 dB on the schematic.
The extracted wiring put about 15 fF on yp and yn and 75 fF on each input well, against 3 fF and 15 fF in the estimated wire loads, and yp and yn carry their charge across the plates at every chopper edge.
Moving the choppers, the well hold and the correction cascodes beside the input wells brought the wells to 55 fF and the gain to 32.6 dB, and wider channels (27.9 dB) lengthened yp and yn and were reverted.
That layout also showed 49 nA of input offset against 0.4 nA on the schematic, because the chopper phase lines coupled 4.2 fF into yp against 0.8 fF into yn (and 4.3 fF into xp against 0.6 fF into xn), which the chopper turns into a charge at every edge.

The second pass drew yp and yn as short met1 links inside a mirror-symmetric group of the cascodes and the output switches, folded the cascodes on a shared drain, and kept the phase lines at least four tracks away from the quiet nets.
A first try with only two tracks between them read 35.7 dB and 22 nA, because met3 still couples about 25 aF/um across an empty 2 um gap.
The pass ended at 3.1 fF on yp and yn and read 38.0 dB at tt with 2.6 nA of offset, but only 28.5 dB at ss_cold.
At ss_cold the cascodes' gm ro is only about 18, so their sources (mp, mn, scp and scn, each 22 to 24 fF of channel wiring) follow the chopper edges and lose state charge too.

The third pass put the output mirror devices and the correction sinks beside the chopped-node group, so that mp, mn, scp and scn are short links of 2.4 to 3.4 fF.
A first placement left the input chopper and the well sinks off centre, xp and xn differed by 5.6 fF, and the offset was 3.3 nA.
Centred, the block reads 39.8 dB at tt, 33.7 dB at ss_cold and 40.2 dB at ff_hot with under 0.5 nA of offset (``integrator`` bench, extracted, nominal devices).
In that pass each input well held its two input devices and its output device in one row, with the xp and xn wells about 78 um apart, so the input pair was no longer in common centroid.

The fourth pass puts M1pa, M1na over M1nb, M1pb in two rows at the centre of the block, each device folded in a split well of its own node, and the wells of one node are joined by metal.
M2p and M2n stay in small wells of xp and xn beside the chopped-node group, so mp and mn remain short links.
A ratio error between M2p and M1p does no harm, because DAC1 joins ahead of the input chopper and the ratio scales the input and the feedback alike.
The xp and xn trunks are placed first, mirrored about their pins, with other trunks at least 2.8 um away and phase lines 4.9 um away, and the well-sink row is mirrored about the same axis.
With six wells instead of two, xp and xn carry 52.1 and 50.9 fF (34.5 and 35.5 fF before), while yp, yn, mp, mn, scp and scn stay at 2.4 to 3.2 fF.
The block reads 39.8 dB at tt, 33.6 dB at ss_cold and 39.9 dB at ff_hot (``integrator`` bench, extracted, nominal devices), but the offset is now 2.0 nA at tt, 1.7 nA at ss_cold and 2.3 nA at ff_hot, against under 0.5 nA in the third pass.
Balancing the phase-line and integrating-node couplings of xp, xn, sxp and sxn moved the offset only between 1.9 and 2.4 nA, so its cause is still open.

The fifth pass fixes a model-bin error in the drawn mirrors.
The DAC1 unit tails were drawn as two parallel halves of 2.5 um, and nfet_01v8_lvt puts them in another width bin than the 5 um reference diode of the bias generator.
Two halves of l = 16 um mirror 0.294 uA at tt against 0.322 uA for one 5 um device, so DAC1 fell 8.6% short of the reference, and the loop benches with the extracted block read 0.03 to 0.06 FS of mean error at half scale against 0.008 on the schematic.
The three tails are now whole 5 um devices in one row between two shorted dummies of the same size, with their cascodes and switches whole in the row above.
The replica Mr1 was one 5 um device while the input devices are folded in two 2.5 um fingers, so it is now folded in the same way and falls in their bin.
The tall rows had one tap contact at the bottom of each tap, which left diffusion 15 um from a contact (LU.2), so the taps are now contacted along their height.
With the replica in the input devices' bin, the ``int1_op`` well forward bias at ff_hot rises from 249 mV to 316 mV (extracted), against 325 mV on the schematic and a limit of 300 mV.
The earlier layout met the limit only through the replica's bin error, and the schematic misses it too.
A replica of one 2.5 um finger, at twice the density, brings the ``int1_op`` peak down to 226 mV at ff_hot (schematic), but the lower forward bias lowers gmb, the input wells move more at each chopper edge, and the ``integrator`` bench on the schematic falls from 49.2, 37.7 and 51.4 dB to 42.0, 33.5 and 42.8 dB at tt, ss_cold and ff_hot.
The extracted block loses about 4 dB more at ss_cold than the schematic, so this replica would miss 30 dB there, and the 300 mV row of the ``int1_op`` bench stands open with 316 mV.
The loop-level rows ``well_forward_run`` and ``well_forward_wake`` hold the same peak to the 350 mV that the junction current allows.

The script now draws with the shapes, devices, taps, MIM units and labels of ``layout/devices.py`` and keeps only its own row placement, trunk plan and track ranks, whose shielding rules differ from those of ``Block``.
The GDS it writes is the same shape for shape as before the move (XOR of every layer empty), so its DRC, LVS and extracted figures are unchanged, as ``signoff run signoff/curwake_integrator1.toml`` on commit 7885f5c showed (315.6 mV at ff_hot, the same open row).
At the same time ``Block`` snaps a contact by its corner and adds the size after, as the integrator script did, so an off-grid centre never rounds a contact below its width.
That grew six licons of the comparator from 0.165 to 0.17 um, and ``signoff run signoff/curwake_comparator.toml`` passed again with 12.79 ns.

Transistor spectrum
-------------------

The first build read 69.1 dB in the ``sine`` bench at tt (schematic), and the third review's runs of the same netlists read 64.0 dB at ss_cold and 64.5 dB at ff_hot.
After the changes to integrator 1 the schematic reads 65.0, 63.3 and 66.0 dB at tt, ss_cold and ff_hot (``sine`` bench with ``--schematic``, before the sense devices were resized), and the spectra show harmonics rather than a raised floor: the third harmonic at -66.6 dBc at tt and the second at -67.1 dBc at ss_cold.
Three one-off runs at tt on the schematic tried the likely changes back: the old C2 (g2 = 1.14) read 65.7 dB, the old complementary output chopper 65.2 dB, and the first build's 5 ns step with the sparse solver 63.6 dB against 65.0 dB with KLU and a 20 ns cap.
None of the reverted changes recovers the figure, and the solver settings alone move it by about 1.5 dB, so the cause of the drop from 69.1 dB is not found.

With the extracted integrator 1 in the loop the figure falls further.
The whole ``signoff run`` of commit a734bf8 read 56.7 dB at tt against the 60 dB limit, and ``make sines`` on the same commit read 59.1 dB at ss_cold and 60.9 dB at ff_hot, with the fifth harmonic at -59.9 and -60.8 dBc.
The extracted loop with a 5 ns step (KLU) read 57.7 dB at tt, so the 20 ns step cap is not the cause.

To find the cause, one-off ``sine`` runs at tt took the extracted netlist of a734bf8 with groups of its parasitic capacitors removed, run in place of the schematic:

.. list-table::
   :header-rows: 1

   * - capacitors removed from the extracted integrator 1
     - SNDR
   * - none (the extracted block as it is)
     - 57.3 dB
   * - every one (extracted devices only)
     - 65.1 dB
   * - every capacitor on the input wells xp and xn (54 of them)
     - 57.6 dB
   * - every coupling of the plates zp and zn to another signal
     - 57.7 dB
   * - every coupling of a chopper phase line to zp, zn, yp or yn
     - 60.6 dB

The extracted devices and the 52 fF wells cost nothing here, with the bench's 2 pF source (a small source is another case, design note "Source capacitance").
The chopper phase lines swing 1.8 V at every DAC update, and their couplings set most of the loss.
Besides the plates they coupled 3.3 fF into the cascode bias vcn, 5.7 fF into the correction mirror's gate c, and 1 to 2 fF into each input pin.
The kick on vcn moves every DAC1 cascode at fs/2, which folds the stream's energy near fs/2 into the band.
The met4 trunks of zp and inp stood 0.7 um apart, and those of chop and chopb 2.1 um from the plates'.
The layout now places the plate trunks as a mirrored pair after xp and xn, with other trunks 2.8 um away and phase lines 4.9 um away, keeps every phase trunk 2.1 um from any signal trunk, and orders each channel as quiet nets, other signals, supplies and phase lines, so that a supply track shields the phase lines where one runs.
Over the whole block the phase lines' couplings to signal nets fell from 43 fF to 29 fF.
One-off ``sine`` runs at tt with the new layout read 63.9 dB with the schematic comparator and 62.8 dB with the drawn comparator (both extracted), and the old extraction with every phase-line coupling to a signal net removed read 64.7 dB.

Running the loop on the schematic instead was tried (whole run of 9312b1b): it met ``transistor_sndr`` but not ``integrator_gain`` (design note "Integrator 1, gain in operation"), so the loop keeps the extracted block, which is the design.

Single-finger input devices
---------------------------

The input devices, the output devices and the replica are drawn as two folded 2.5 um fingers, which puts them in another model bin than the schematic's 5 um devices.
A one-off layout with every one of them a single 5 um finger (DRC and LVS clean once the tap contacts were put on the 5 nm grid) read 43.8, 35.4 and 44.4 dB in the ``integrator`` bench (extracted, nominal devices), against 41.9, 34.5 and 41.9 dB.
Its ``wake`` bench at tt read 6.3% of bias error, because the replica current on vg was still 6% above its final value at valid, against 0.8% with the folded devices, and the cause of the slow vg was not found.
Its ``sine`` bench at tt read 57.7 dB (extracted), against 56.7 dB with the folded devices, so the model bin of the input devices is not what costs the spectrum.
That layout is not kept.

Sequencer flow, placement threads
---------------------------------

The first run of the stock flow on the sequencer used every core and took 6.5 CPU minutes (5 minutes on a quieter machine) for a block of 94 cells, against a budget of a few minutes.
The global placer's two passes took 157 and 163 CPU seconds for about 360 iterations, because its threads spin while they wait for work.
The flow now runs on one thread (``NUM_CORES``) and takes 1.3 CPU minutes, with the same placement, slack and routing figures.

Comparator layout
-----------------

The comparator's delay is most sensitive to the latch nodes and the transimpedance outputs.
On the schematic at ss_cold (comparator alone, ``comparator_cell`` deck, 9.5 ns) 9 fF on xa and xb gave 15.1 ns, 9 fF on pa and pb 11.5 ns, and 10 to 12 fF on ya, yb, d and db 13.5 ns.
The offset is as sensitive, because 1 fF on one side of xa moved it by 50 nA and 1 fF on pa by 70 nA.

The first drawing used integrator 1's router, one channel above each row with trunks between channels.
It was clean in DRC and LVS, but the latch nodes carried 9 to 17 fF, the ``comparator`` bench read 18.8 ns at tt and 25.1 ns at ss_cold, and the offset of -90 nA kept the 10 nA step from resolving, because paired nets sat on different tracks with unequal risers.
A second drawing put the latch and the SR latch in one mixed row with shield tracks, symmetric to 0.02 fF, but its 31 um tracks gave 27.0 ns at ss_cold.
A shared channel between the nmos and pmos latch rows gave 20.7 ns, a shield track between xa and xb 21.0 ns, and the SR latch in a row of its own 21.4 ns.
The kept drawing turns the pmos rows upside down over a shared channel, with a 0.7 um track pitch, 0.2 um channel margins and 0.6 um row gaps, and reads 14.3, 19.4 and 12.9 ns at tt, ss_cold and ff_hot (``comparator_cell``, extracted), and 14.0 ns at tt and 19.2 ns at ss_cold in the ``comparator`` bench.
The margin at ss_cold is thin because the schematic's latch was sized for about 1 fF of wiring per node and the drawn one carries about 8 fF.
The latch core has no dummies.

Retiming flip-flop layout
-------------------------

The first drawing put the nmos and pmos rows around one shared channel, as the comparator's latch does, but the two rows' gate, drain and source pads stand at nearly the same x in every column, and the script refused it because the risers of different nets met in nine places.
The kept drawing gives each row a channel of its own, with met4 trunks for the nets of both rows.
Its first check in ``signoff/curwake_retime.toml`` failed the latch-up rules (LU.2 and LU.3) on the devices in the middle of each 40 um row, with taps at the ends only, and a tap after every four devices cleared them.
The ``retime_cell`` deck at first measured nothing at tt, because the flip-flop starts in an undefined state and its first edge did not move q; d now stays low for the first period.
The cell's own bound of 10 ns comes from the loop model: with the block figures of tt (as in ``tests/test_loop.py``), no noise and 2^14 cycles, the peak SNDR over -9 to -2 dBFS read 66.2, 66.2, 65.8, 66.6 and 65.3 dB for 0, 3.35, 10, 20 and 40 ns of retiming delay (a one-off script, not committed), all within the model's scatter of about 1 dB between records.
With 32 fF on each output, the first extracted cell read 3.4, 7.8 and 2.0 ns from the falling edge of clk_cmp to the later of q and qb, with 1.1, 2.5 and 0.5 ns between them, at tt, ss_cold and ff_hot (``signoff run signoff/curwake_retime.toml`` on the working tree, 2026-12-23).
With the drawn flip-flop in the loop, ``comparator_delay`` in the whole run of 4b4e263 reads 19.85 ns at ss_cold against 19.2 ns with the schematic flip-flop, because the extracted d carries about 5.3 fF of wiring, 1.3 fF of it to clk and 1.3 fF to m, against the 2 fF that the comparator's own bench assumes; the row is met with 0.15 ns to spare, and moving d's track away from the clock lines is the next step if the margin is needed.

The floorplan gives q and qb far more load than the 30 fF that the first drivers (pfet w = 3, nfet w = 2) were sized for.
The gate loads were read from the extracted cells, each driven from ideal sources with q and qb switched in antiphase (2 ns edges) and its other pins held at their working levels (DAC outputs at 0.35 V, integrator 1 pins at 0.5 V, vbn and vcn from the reference stand-in of the ``dac_cell`` deck), as the charge per edge over vdd_sw (a one-off deck, not committed):

.. list-table::
   :header-rows: 1

   * - load on q (and on qb)
     - tt
     - ss_cold
   * - integrator 1 (three DAC1 switches and their wiring)
     - 18.1 fF
     - 18.1 fF
   * - DAC2 and DAC0 switches
     - 2 x 4.4 fF
     - 2 x 4.0 fF
   * - level shifter input
     - 11.2 fF
     - 10.3 fF
   * - top-level wire to ground
     - 34.4 fF
     - 34.4 fF
   * - top-level wire to the other output
     - 18.3 fF
     - 18.3 fF

The ``retime_cell`` deck therefore loads each output with 73 fF to ground and puts 18.3 fF between q and qb, which is about 110 fF for each output while the two switch in antiphase.
With that load the flip-flop of 7543dfc read 3.80, 8.52 and 2.27 ns at tt, ss_cold and ff_hot, and at ss_cold its 10 to 90% edges were 2.86 and 3.39 ns rising and 2.16 and 1.71 ns falling on q and qb.

Wider drivers alone (pfet w = 6, nfet w = 4) brought ss_cold only to 8.16 ns, because the slave was the limit, and s rose from 10 to 90% in 6.7 ns.
When the slave opens, its nodes share their charge with mb and mc, and the w = 1 inverters behind them take several ns to restore them (with w = 2 pmos slave gates, mb fell to 0.72 V and mc rose to 0.30 V at ss_cold).
The packed channel also ran s beside sb, and the two coupled 8.2 fF in antiphase.
One empty track between s and sb gave 7.66 ns, w = 2 pmos slave gates 7.34 ns, and mb and mc inverters of w = 2 to 3 with w = 2 to 3 slave gates 4.5 to 5.1 ns, all at ss_cold.
The kept sizes are:

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - first
     - now (w in um)
   * - XMO1, XMO3
     - output pfets
     - 3
     - 6
   * - XMO2, XMO4
     - output nfets
     - 2
     - 4
   * - XMS1, XMS3
     - slave nmos gates
     - 1
     - 2
   * - XMS2, XMS4
     - slave pmos gates
     - 1
     - 3
   * - XMM3, XMM4
     - master inverter (mb)
     - 1, 1
     - 4, 2
   * - XMM9, XMM10
     - buffered copy (mc)
     - 1, 1
     - 3, 3

The wide pmos on mb holds it high while s charges from it, and XMM10 keeps mc low while sb discharges into it.
Equal w = 3 devices on mb (with w = 4 on XMM10) matched the edges as closely but raised the skew from 0.92 to 1.13 ns.
The channel now stacks sb, q, qb and s above the other data nets, so that each slave node runs beside the output that switches with it.
The keepers are unchanged.

The block is 61.4 um by 20.7 um (1270 um2).
The extracted cell reads 2.22, 4.36 and 1.46 ns from the falling edge of clk_cmp to the later of q and qb, with 0.40, 0.92 and 0.27 ns between them, at tt, ss_cold and ff_hot (``signoff run signoff/curwake_retime.toml -j 2`` on 8cddb93, SIGNOFF PASS).
At ss_cold the 10 to 90% edges are 1.77 ns (q) and 1.76 ns (qb) rising and 0.84 ns (q) and 0.89 ns (qb) falling, at tt 1.04 and 1.04 ns rising and 0.52 and 0.61 ns falling, where the falling edges differ by 17%, and at ff_hot 0.75 and 0.72 ns rising and 0.38 and 0.38 ns falling.
The wider cell moves the floorplan's q and qb wire to 34.4 fF and d's to 2.0 fF, and ``netlist/curwake_wires.spice`` was written again.
Inside the cell d now carries 4.5 fF of wiring against 5.3 fF, but 2.5 fF of it goes to clk and clkb against 1.5 fF, and the ``comparator`` bench at ss_cold reads 13.52 ns against 13.43 ns on 7543dfc (``signoff sim signoff/curwake.toml comparator --corner ss_cold``, both extracted).
The whole run, in which ``comparator_delay`` had 0.15 ns to spare at ss_cold, and the loop benches were not run with this cell.

Level shifter layout
--------------------

``layout/curwake_levelshift.py`` draws the level shifter in an nmos row and a vddl pmos row, each with a channel of its own.
The cross-coupled halves are mirrored about a middle tap and the output driver stands in a group of its own beside them.
The block is 21.7 um by 13.3 um (289 um2), and vdd_sw is a labelled port with no device on it.

The row ``cell_delay`` of ``signoff/curwake_levelshift.toml`` holds the delay from q to bit with 32 fF on q and qb and 20 fF on bit to 50 ns.
The sequencer samples bit at the falling edge of clk, at which the retiming flip-flop also launches the next decision, and its timing constraints let bit arrive up to 60 ns after that edge.
The flip-flop's own bound takes 10 ns of this.
The constraints also ask bit to move no earlier than 2 ns after the edge, which the flip-flop and the level shifter meet together (about 1.5 ns to the earlier of q and qb and 1.5 ns from q to a rising bit at ff_hot, extracted).

.. list-table::
   :header-rows: 1

   * - corner
     - extracted
     - schematic
   * - tt
     - 4.67 ns
     - 3.63 ns
   * - ss_cold
     - 6.84 ns
     - 5.09 ns
   * - ff_hot
     - 3.56 ns
     - 2.79 ns

The extracted figures come from ``signoff run signoff/curwake_levelshift.toml`` on commit 3845f0e and the schematic ones from ``signoff sim`` of the same bench with ``--schematic``.
The falling edge of bit is the slower one at every corner.
The first check failed LVS, because the schematic still included its estimated wire loads (Cwx and Cwy), and the wire-load file was removed.
The first drawing routed x and y, and q and qb, as mirrored pairs, which stretched the tracks of y and qb to the mirror image of the output driver's side (27.5 um wide, 4.65 ns at tt).
Because x also drives the output stage, the pair routing bought no symmetry, and it was dropped.

Input capacitor layout
----------------------

``layout/curwake_input_cap.py`` draws the two 16 um by 16 um cap_mim_m3_1 units in one row with a channel above them.
The second unit has its plates the other way round, so that each pin carries one bottom plate on met3 and one top plate on met4.
A substrate tap under the middle of the row is the vss port, which takes the bottom plates' capacitance to the substrate.
The block is 34.4 um by 25.6 um (879 um2).

The ``input_cap_cell`` deck drives one pin of one copy and the other pin of a second copy in an AC analysis at 1 MHz and reads the current in the held pin and in the driven one.
The row ``pin_to_pin`` asks at least 0.95 pF, because with a source of 0.1 pF per pin the differential capacitance of the input node must hold at least the 1 pF that a 2 pF source gives.
The row ``pin_imbalance`` holds the difference between the pins' capacitances to vss to 2 fF, because at the 0.1 V by which the wells move at a DAC1 edge it gives 0.2 fC, about 0.0005 FS of the charge that full scale delivers in a period.

.. list-table::
   :header-rows: 1

   * - corner
     - pin to pin, extracted
     - pin to pin, schematic
   * - tt
     - 1.093 pF
     - 1.043 pF
   * - ss_cold
     - 1.227 pF
     - 1.177 pF
   * - ff_hot
     - 0.967 pF
     - 0.918 pF

The extraction puts 49.5 fF of plate tab and track wiring between the pins, 9.06 fF from inp to vss and 9.52 fF from inn to vss, so the imbalance is 0.46 fF at every corner (``signoff run signoff/curwake_input_cap.toml`` on commit 3845f0e).
The units alone fall under the 0.95 pF limit at ff_hot, where the kit's MIM model is at its low-capacitance corner (0.918 pF, schematic), and the drawn block meets it only with its wiring, by 17 fF.
Two units of 17 um by 17 um would give about 1.04 pF at ff_hot without the wiring, by area alone (not tried).
A first version of the configuration lowered the limit to 0.75 pF from the one-off loop model with the wells' charge sharing (section "Source capacitance"), which reads 66.9 dB at 0.75 pF with a 0.1 pF source, and was reverted, so the row keeps its 0.95 pF.

Header as a block
-----------------

The power-down header, its gate drive and the vdd_sw discharge moved from the top level into ``curwake_header`` (ports pd, vdda, vddl, vdd_sw and vss) with the same devices and sizes.
The ``wake`` bench at tt on the schematics read the same figures before and after the move (30.52 cycles to valid, 0.253% of bias error, 1.077 mV of header drop, 282.8 mV of well forward bias and 437.9 ns of vdd_sw rise, ``signoff sim`` with ``--schematic``).
The block has no wire-load file of its own, and the top-level file keeps the 200 fF of vdd_sw routing.

Header layout
-------------

``layout/curwake_header.py`` draws the ten 20 um pfet_01v8 devices as two rows of five, each device folded in two 10 um fingers on a shared vdd_sw drain between vdda sources, with no more than two devices between taps.
The gate drive and the discharge device stand in one row under the header, with the inverter's nmos device and the discharge device, the four 20 um long stack devices and the two vddl pmos devices in groups of their own.
The 10 um by 10 um miller capacitor is at the bottom, with its top plate on hg.
The block is 66.2 um by 54.1 um (3577 um2).

The drop at the active current is the header's on-resistance alone, which a capacitance extraction cannot move, so the row ``vdd_sw_rise`` of ``signoff/curwake_header.toml`` holds the rise of vdd_sw from 10 to 90% of VDDA after pd falls.
Its ``header_cell`` deck loads vdd_sw with 1.2 pF, two 2 pF pins through 5 kOhm each and 62 kOhm (16 uA at 1 V) for the macro.
The rise must be at least 0.1 us, because the input pins lag vdd_sw by about its slope times their time constant.
The ``wake`` bench reads at most 113 mV of forward bias at power-up over the corners, with rises of 0.31 us and longer (section "Input well forward bias"), and the worst of both taken together puts the 350 mV of ``well_forward_wake`` at about 0.1 us.
It must be at most 2 us, because vdd_sw then reaches 90% of VDDA within about 5 us of pd (two to two and a half times the rise), about half of the 24 cycles of reset, and the bias settles in the rest.

.. list-table::
   :header-rows: 1

   * - corner
     - rise, extracted
     - rise, schematic
     - drop, extracted
     - drop, schematic
   * - tt
     - 548 ns
     - 494 ns
     - 1.13 mV
     - 1.15 mV
   * - ss_cold
     - 1240 ns
     - 1137 ns
     - 5.21 mV
     - 5.32 mV
   * - ff_hot
     - 370 ns
     - 328 ns
     - 0.61 mV
     - 0.61 mV

The extracted figures come from ``signoff run signoff/curwake_header.toml`` on commit 3845f0e and the schematic ones from ``signoff sim`` of the same bench with ``--schematic``.
The rise is about 11% slower extracted, because hg carries 24.5 fF of wiring to vdd_sw beside the 0.2 pF capacitor, 19.6 fF to vdda and 7.3 fF to vss.
The first drawing put the vddl pmos devices in a row of their own (3881 um2) and read 552, 1247 and 372 ns.

With the header, the input capacitor and the level shifter extracted as well as integrator 1, the comparator and the retiming flip-flop, the loop benches at tt read:

.. list-table::
   :header-rows: 1

   * - figure
     - three blocks drawn
     - before (commit 008c66d)
   * - ``wake_cycles``
     - 30.52 cycles
     - 30.52 cycles
   * - ``wake_bias``
     - 1.026%
     - 1.024%
   * - ``header_drop``
     - 1.090 mV
     - 1.101 mV
   * - ``well_forward_run`` and ``well_forward_wake``
     - 281.4 mV
     - 282.1 mV
   * - vdd_sw rise
     - 519 ns
     - 439 ns
   * - forward bias at power-up
     - 23.4 mV
     - 23.8 mV

Both columns come from ``signoff sim signoff/curwake.toml wake --corner tt``, the first on commit 3845f0e.
The rise is 18% slower in the loop against 11% in the ``header_cell`` deck, and the cause of the difference was not looked into.
The forward bias at power-up did not rise.
A ``dc`` run at tt with nominal devices (``--samples 0``), made with the header's first drawing, read 15.98 uW and no stream mean error at either sign, against 15.98 uW, 0.0078 FS and 0 FS at tt in the whole run of d591203.

Comparator delay margin
-----------------------

``comparator_delay`` kept only 0.15 ns of its 20 ns at ss_cold, and the comparator is now held to 2 ns of margin.
At ss_cold the drawn latch took 12.4 ns from the rising edge of clk_cmp to the half swing of the falling latch node, and the buffers and the SR latch another 7.5 ns, so most of the delay is the common-mode discharge of pa, pb, xa and xb through the input pair.
Resized devices were first tried on the extracted netlist of the drawn cell with its wiring kept and only the widths and junction areas edited (one-off decks on the first decisions of the ``comparator`` bench at ss_cold, not committed).
Buffer pmos devices at w = 1 gave 18.6 ns, SR latch pmos devices at w = 2 19.6 ns and both changes 18.1 ns, so the output stages alone cannot give the margin.
Latch nmos devices at w = 2 gave 20.7 ns, and 21.2 ns with the latch pmos devices at w = 2 as well, because the wider devices load the latch nodes more than they speed the regeneration.
The input pair at twice the width gave 17.6 ns, and at l = 1 15.8 ns but with half the gate area.
The kept sizing puts each of the four input devices at w = 5 and l = 1, the gate area of the earlier w = 2.5 and l = 2, so the threshold mismatch and the gate load on inp and inn stay as they were, and draws each as two folded fingers in its slot of the quads.
It reads 9.1, 13.5 and 7.5 ns at tt, ss_cold and ff_hot in the ``comparator`` bench (comparator and retiming flip-flop extracted, commit 4f69807), and 12.8 ns at ss_cold in ``comparator_cell``.
The differential kickback at tt rose from 11.8 to 13.3 mV, because the wider devices carry more overlap capacitance.
Moving d's track in the flip-flop away from the clock lines was not needed and was not tried.

Comparator offset
-----------------

The untrimmed offset reads a sigma of 48.0 nA at tt and 56.9 nA at ss_cold over ten mismatch samples, against the 25 nA that keeps the mean plus three sigma under the 0.1 uA step, with means of 6.8 and 12.9 nA (``comparator`` bench, comparator and retiming flip-flop extracted, commit 4f69807).
Two samples at ss_cold sit at 102 and 111 nA, where the fixed 0.1 uA step of ``comparator_delay`` is not decided, and their delays 0.1 uA beyond their own offsets are 14.1 and 13.6 ns.
The transimpedance loads hold each input at about 48 kOhm, so 1 mV of threshold difference moves the offset by about 20 nA.
A source in series with the gates of the inp half moved the offset of the extracted cell at tt by 19.4 nA per mV for the input pair, 19 nA per mV for the loads and 20 nA per mV for the current sources, and by only 0.6 and 0.2 nA per mV for one latch nmos and one latch pmos device (one-off decks, not committed).
With the threshold mismatch of the kit's low-threshold devices, the pair's 10 um2 a side alone gives about 47 nA of sigma and the loads' 20 um2 about 33 nA, about 60 nA in all with the sources and the latch.
Halving the sigma needs about four times the gate area of the pair and the loads, all of it on inp and inn, which integrator 2 drives, so it changes integrator 2's load and has to be checked with the loop benches.
A trim is the other way, but the specification reports the offset untrimmed.
The 25 nA target was set from the 0.1 uA step, which ``comparator_delay_offset`` now holds directly on every sample, so the sigma row holds what the rest of the loop needs instead.
The priming decisions before each release must alternate, which needs every sample's offset under the DAC0 unit of 333 nA, and ``comparator_offset_sigma`` is held to 100 nA, so that the mean's 20 nA and three sigma stay under it.

Loop model
----------

The ideal model at one tone (4375 Hz) read 67.2 dB against 68.6 dB for the discrete-time modulator with the same NTF, a scatter of one record, while other tones agreed within 0.7 dB, so the known-answer test compares the mean of four tones.
A doubled k1 judged at -6 dBFS raised the SNDR (69.3 against 66.4 dB), because the in-band NTF goes as 1/(k1 g2) while the loop overloads sooner, so the test checks the noise at -20 dBFS and the drop at -3 dBFS.
An inverted integrator 2 made the SNDR step fail on a stuck stream, which is a crash and not a catch, and a stuck stream now reports -100 dB.
The first thermal fit of integrator 1's ``.noise`` (white and 1/f up to 200 kHz) read 2.9 pA/sqrt(Hz), inflated by the rising part behind integrator 1, and a fit with white, 1/f and f^2 terms reads 2.4 pA/sqrt(Hz) and raised the estimate at tt from 61.5 to 62.1 dB.
The model bench's SNDR is near 62 dB at every corner, set by the thermal noise estimate, so ``sndr_stretch`` (66 dB) is missed and printed; the blocks of tt without noise give 66.3 dB.
Integrator 1's unity current-gain frequency is 22 to 28% under the 39.9 kHz target in the model's block runs, which costs about 0.5 dB, and its cause is not looked into.

Overload recovery
-----------------

The first ``overload`` run at tt read 67 cycles from the start of the 1.5 FS input to the fall of valid, and 0.031 FS of stream mean error over the 256 cycles from the end of the overload, against 0.03 FS.
With 200 cycles of overload, the detector trips twice, and valid returns 12 cycles before the input does, so the window opens on the integrators still saturated from the last 20 cycles of overload, and about 20 cycles of ones follow.
A second attempt held valid after a release until bit had changed once, but the first decisions after a release flip once (a pair of zeros in the record), even at 1.5 FS, so the figure stayed at 0.031 FS.
After an overload the sequencer now raises valid, past its settling decisions, only at the first change of bit, which keeps valid low where the input has come back into range and the integrators are still saturated, as in the ``overload`` bench.
It does not keep valid low while an input beyond full scale lasts: the priming decisions and the first decisions after each release change bit, so valid returns 30 cycles after each trip and falls at the next trip, 89 cycles after the last, and a loop held saturated by a lasting overload is flagged valid between trips.
After power-up valid does not wait for a change of bit.

Saturated start after release
-----------------------------

In the whole run of the drawn comparator's merge (2026-12-23, sequencer before the change of valid), the ``agree`` bench at +0.5 FS read a run of 53 zeros right after release at tt, and a run of ones at ff_hot that the overload detector ended after 64 bits.
The ``dc`` bench of the same run, which then drove the same input up to 115 us, started cleanly at every corner, so the loop can leave reset into a saturated state or not depending on small differences in the solution.
The cause in the loop is not found.
Copies of the ``agree`` deck that saved the integrator outputs, the pins and q over the first 40 us (one-off runs on the drawn retiming flip-flop's commit, not committed) started cleanly at tt, ss_cold and ff_hot: the first decisions after release alternate and integrator 1's differential output stays within 160 mV.
They show that q holds an arbitrary level through reset (low at tt and ss_cold, high at ff_hot), so the first half period after release feeds DAC1, DAC2 and DAC0 with a decision that no comparator made; this is one candidate for the saturated starts and is not confirmed.
valid rose with the sixth decision regardless, so ``model_agreement`` read a gap of 0.27 FS at tt, and at ff_hot the record was too short for 256 valid cycles after the trip.
After power-up valid does not wait for a change of bit, and after a trip the change of bit that it waits for comes with the first decisions after the release, so neither a saturated start nor a loop held saturated by a lasting overload keeps valid low; the ``agree`` bench runs for 160 us so that a trip and its recovery still leave 256 valid cycles.

Starts after release
--------------------

A fresh-clone run of 69f3449 on another machine read no value for ``overload_detect`` and ``overload_recovery``, because at tt and +0.5 FS the stream read ones from the first decision after release and valid never rose before the overload began at 20 us.
The same deck met both rows here (``overload`` bench at tt, 67 cycles and 0.0156 FS), so the start was decided by differences at the level of numerical noise.

Probe decks on the netlists of 69f3449 forced the states that could survive a reset, and saved q, qb, d, both integrators' plates and outputs, the pins, vbn, vcn and vdd_sw (``signoff sim`` at tt unless stated, one-off decks, not committed):

.. list-table::
   :header-rows: 1

   * - forced state
     - inputs
     - start
   * - overload trip at +1.5 or -1.5 FS, then a step during the reset, so q holds the saturated decision at release
     - +0.5, -0.5, 0 and +0.9 FS after +1.5 FS, and +0.5, -0.5, 0 and -0.9 FS after -1.5 FS
     - clean in all eight
   * - power-up, eight clock phases 0.37 ns apart
     - +0.5 and -0.5 FS
     - clean, the sixteen streams alike
   * - power-up at ss_cold and ff_hot
     - +0.5, -0.5, +0.9, -0.9 and 0 FS
     - clean in all ten
   * - power-up with q and d forced each way by current pulses into the flip-flop's master and the SR latch during reset
     - +0.5, -0.5, +0.9 and -0.9 FS
     - clean in all six
   * - common-mode pulses of 5 uA for 1 us into either integrator's plates or outputs after valid
     - +0.5 FS
     - back to the input's pattern within 4 cycles
   * - differential pulses of 3 FS for 2 us after valid
     - +0.5 and -0.5 FS
     - runs of 30 to 36 equal bits, which end as integrator 1 unwinds at the rate of the input

So the stuck start was not reproduced on this machine, and its cause is not shown by a run.
What the runs did show is that the start does not depend on the input.
q held its power-up level (low at tt and ss_cold, high at ff_hot) or the saturated decision of the trip through the reset, the DACs carried it for 1.5 periods after release, and the first four decisions were the held q twice and its opposite twice at every input.
A larger kick of that kind winds integrator 1 up, and at an input near full scale the loop unwinds it only at the rate of the input, as the differential pulses show.
Valid, which then waited for the first change of bit after its settling decisions, would rise 2, 3 and 9 cycles late at 0.7, 0.8 and 0.9 FS after a clean start, because that change comes late in the loop's own pattern there (noiseless ideal loop model, one-off script).

The sequencer now clocks the comparator for the last two cycles of every reset (PRIME).
The integrators and wells are still held, so the comparator sees only DAC0's current and its offset, and the two priming decisions alternate.
At release the flip-flop holds a decision that was made one period earlier, the DACs carry no state from power-up or from an overload, and the chopper and the overload detector start at release as before.
Valid rises 5.5 cycles after release after power-up, and after an overload trip it also waits for a change of bit.
Enable to valid reads 30.52 cycles at every corner with bias errors of 0.86 to 1.12% at valid (``wake`` bench, ``signoff sim`` on the working tree of 5ddaacd).

The ``starts`` bench runs nine bursts: five from power-up at +0.9, -0.9, +0.45, -0.45 and 0 FS with q and d forced each way during reset, and four through an overload trip of each sign that step to -0.7, +0.7, +0.8 and -0.25 FS during the reset.
A forcing current stands in for an .ic, because the power-down before each burst discharges vdd_sw and would undo it.
Its figure counts the bursts whose valid comes later than 5.5 cycles after release (after a trip, later than that plus the bound below), that trip the overload detector after the release, or whose first 64 valid cycles hold a run of equal bits longer than the noiseless loop model's longest run over 4096 cycles at the input moved 0.03 FS toward full scale, with the corner's block figures.

.. list-table::
   :header-rows: 1

   * - design
     - corner and solver
     - bursts counted
   * - 69f3449 (no priming)
     - tt
     - 5, valid at 6.5 to 7.5 cycles after release, none stuck
   * - 69f3449 (no priming)
     - ff_hot
     - 5, valid at 6.5 cycles after release, none stuck
   * - priming
     - tt
     - 0
   * - priming
     - tt, reltol 1e-4 instead of ngspice's 1e-3
     - 0
   * - priming
     - ss_cold
     - 0
   * - priming
     - ff_hot
     - 0

The runs with priming are ``signoff sim`` runs of the working tree of 5ddaacd, and the reltol run took a configuration that adds ``options = "reltol=1e-4"`` to ``signoff/curwake.toml``.
Under the tighter tolerance the longest runs moved by up to four bits and one model bound by one, and no burst changed its verdict.
On 69f3449 the bench counts bursts only for their valid timing, which the sequencer of that commit set a cycle later (6.5 cycles after release) and which waited for a change of bit, and none of its bursts started stuck, so the bench has not been shown to count the recorded stuck start.

The loop model cannot stand in as evidence here.
Its states are linear and unbounded between edges, and every record starts from zero state with a defined decision, so the plates' and outputs' ranges, the pins and wells released from vdd_sw and the held q are not in it.
No transistor run on this machine reproduced the stuck start either, so there is no recorded waveform for the model to match, and the ``starts`` bench is the evidence.

Short valid windows in the CI run of 008c66d
--------------------------------------------

The project's CI run of 008c66d failed three runs of the ``curwake`` configuration, each on the count of valid cycles: the ``sine`` runs at tt with 2 pF and with 0.1 pF per pin both read 4065 valid cycles where 4096 are needed, and the ``agree`` run at ss_cold 226 where 256 are needed.
The same benches passed in the whole run of d591203 here, whose records hold 4147 and 410 sampled cycles with valid rising at cycle 36 and never falling.
A shortfall of 31 and 30 cycles is what one overload trip inside the window costs (24 cycles of release count, the settling decisions and the wait for a change of bit), so each run may have seen 64 equal bits once, which at -3 dBFS and 0.5 FS only a stuck loop gives.
The same counts also fit valid rising for a moment at cycle 5 or 6, just after en rises, or records that end near 1602 us and 102 us.
The ``dc`` runs of the same CI run, whose start is that of ``agree``, passed.
Neither cause was reproduced here: the start of the sine bench at tt read the same clean stream with the default tolerances, with reltol 1e-4 and with a 10 ns print step, and the ``agree`` bench at ss_cold read 0 FS of gap with the math library's AVX and FMA paths switched off (``signoff sim`` runs of 008c66d).
The stream reader now says where valid rose, how many cycles the record holds and where the window first goes low, so that the next short window names its cause.

What the runs that start from an operating point share is that start: d_cosim's outputs bridge to 0 until the co-simulated sequencer's first event, so the operating point was solved with pd and rst_int low, the macro powered and both integrators released, a state that no chip reaches and whose solution is free to differ at the level of numerical noise.
About 2.8 us of power-down then followed before the wake-up, and the stuck start that the known traps record in the overload deck of 69f3449 hung on exactly such a difference.
The loop fixture now holds pd and rst_int high for the first 200 ns, as the sequencer does with en low, so the operating point is the powered-down macro (vdd_sw at 0.2 uV at tt) and every loop bench starts from it.
The ``starts`` bench still covers the wake-ups from a state that a run leaves behind.

DC bench record length
----------------------

The project's CI run of 3ca7f7a failed in the ``curwake`` configuration; the part of its output that could be read showed only the two block configurations after it, so the failing item was not seen.
A whole ``.ci/run`` of the same commit here (fresh clone, empty HOME, two cores) passed, but its ``dc`` runs left 0 to 2 valid cycles to spare after the 256 that the first burst needs (tt sample 5: none), because the first burst ended at 115 us and valid, since it waits for the first change of bit after its settling decisions, may rise up to three cycles later than before.
Loop figures also move between machines: the ``agree`` run at tt read a gap of 0 FS here and 0.0078 FS with the math library's AVX and FMA paths switched off (GLIBC_TUNABLES, one-off runs on a725740), and ``transistor_sndr`` at tt read 62.8 dB in the whole run of 7e90132 on an earlier machine and 64.8 dB in the run of the same design here.
So one cycle more of waiting on another machine fails ``stream_mean_pos``, which is the likely cause of the CI failure, not confirmed.
The first burst now runs to 125 us and the second from 130 us to 252 us, which leaves about 25 cycles in each, at about 7% more CPU time for the 13 runs.

Source capacitance
------------------

The input node of integrator 1 is each pin with the source's capacitance and, behind the input chopper, the mirror's well.
The ``model`` bench reads 170 kOhm and 0.17 pF of wells per pin at tt (extracted), and at every chopper edge the wells change pins and share their charge with the pins' capacitance.
Every loop bench drove 2 pF per pin, while the datasheet allows a source of any capacitance up to that.

The bench source's capacitance is now the parameter ``cpin`` (2 pF unless a row sets it), and ``sine`` runs at tt with the extracted block and no input capacitor read:

.. list-table::
   :header-rows: 1

   * - source per pin
     - SNDR
     - third harmonic
   * - 0.1 pF
     - 46.5 dB
     - -46.5 dBc
   * - 1 pF
     - 61.9 dB
     - -64.0 dBc
   * - 2 pF (whole run of 4b4e263)
     - 63.8 dB
     -
   * - 4 pF
     - 62.4 dB
     - -64.2 dBc

The ``model`` bench at tt reads 62.2 dB with 2 pF and 60.6 dB with 0.1 pF, so the loop model does not predict the loss.
At 0.1 pF the wells' share of the input node is 0.63, and the model now accepts a share up to one, where each edge turns the node's differential state over.

The model's input node is linear, and the cause lies in the wells' nonlinearity.
The input devices run in weak inversion, so the well voltage goes with the logarithm of the device current, and each well carries its 1 uA sink less the pin current, which swings by about ±0.85 uA at -3 dBFS.
The charge that the wells carry across at each edge is therefore an odd function of the current at the edge with a strong cubic term.
With a small source the pin settles to DAC1's square wave within about 0.1 Ts, and the square wave's power at the edge (1 - u^2 for an input u in FS) depends on the signal, so the cubic term puts a third harmonic into the band.
About 2 pF per pin filters the square wave before the edge, and the term mostly vanishes.

A one-off variant of the model (not committed) holds each pin node as a voltage with an exponential well characteristic that gives the 170 kOhm, and runs the blocks of tt without noise over 2^14 cycles at -3 dBFS.
It reads 46.5, 48.4, 57.6, 66.2, 67.1 and 65.4 dB for 0.1, 0.2, 0.5, 1, 2 and 4 pF per pin, and 65.6 dB at 0.1 pF with the charge sharing at the edge left out.
The same variant compared the fixes at 0.1 pF.
Wells that sink twice the current, which halves the input resistance, read 60.2 dB, at 2 uA more supply current and more thermal noise.
A capacitor between the pins of 0.25, 0.5, 0.75 and 1.0 pF reads 55.4, 65.3, 66.9 and 66.4 dB, and 65.9 to 66.3 dB with a 2 pF source.
Another phase of the input chopper would not help, because the pin carries DAC1's square wave at every point of the period.

The fix is ``curwake_input_cap``, 1.04 pF between the pins at the top level as two 16 um by 16 um cap_mim_m3_1 units in opposite directions.
Only the differential charge moves at an edge, and a capacitor between the pins counts twice for it, so it takes half the area of capacitors to ground.
It also leaves the pins' common-mode node as it was, which the well hold drags at power-up.
The ``model`` and ``integrator`` benches load integrator 1's pins with it too, on the pins' side of the wells' ammeters.

With the capacitor in the loop (integrator 1 extracted), the runs read:

.. list-table::
   :header-rows: 1

   * - bench and corner
     - source per pin
     - figure
   * - ``sine``, tt
     - 0.1 pF
     - 64.7 dB, third harmonic -67.6 dBc
   * - ``sine``, tt
     - 2 pF
     - 65.4 dB, fifth harmonic -64.0 dBc
   * - ``sine``, ss_cold and ff_hot
     - 0.1 pF
     - 64.3 and 64.2 dB
   * - ``model``, tt
     - 0.1 pF
     - 62.4 dB
   * - ``model``, tt, ss_cold and ff_hot
     - 2 pF
     - 63.0, 62.9 and 62.6 dB
   * - ``integrator``, tt, ss_cold and ff_hot
     - 2 pF
     - 42.3, 35.2 and 42.9 dB
   * - ``dc``, tt
     - 2 pF
     - 0 FS at both signs, 15.97 uW
   * - ``wake``, tt
     - 2 pF
     - 31.5 cycles, 0.92% of bias error, 295 mV of well forward bias
   * - ``overload``, tt, ss_cold and ff_hot
     - 2 pF
     - 68, 69 and 69 cycles to the fall of valid, 0.016, 0.016 and 0.008 FS after recovery
   * - ``agree``, tt
     - 2 pF
     - 0 FS

With the capacitor valid falls one cycle later at tt than in the whole run of 4b4e263 (67 cycles) and two cycles later at ss_cold than ``make overload`` on 7e90132 (67 cycles), which leaves one cycle under the 70 of ``overload_detect`` at the extreme corners.
The cause of the extra cycles was not looked into.
The row ``transistor_sndr_low_source`` holds the low end at tt, and the datasheet states 0.1 to 2 pF per pin at 100 MOhm or more.
It adds one ``sine`` run of about 40 CPU minutes to the whole run.

DAC cell layout
---------------

One drawing serves DAC2 and DAC0 (``layout/curwake_dac_cell.py``, 47.2 um by 26.6 um, 1253 um2).
The unit tail is a whole 5 um by 16 um finger between two shorted dummies, in the model bin of the bias generator's reference diode, as the DAC1 tails are, because the halves of 2.5 um once left DAC1 8.6% short (section "Integrator 1 layout").
The cascode has dummies of its own in the row above, beside the two switches, which are mirror images about the cell's axis so that outp and outn get the same wiring.
Extraction finds 18.2 fF of wiring.

The cell's row, ``unit_current``, holds the charge of one clock period of either state to 0.98 to 1.02 of iref/3 Ts.
DAC2 and DAC0 share the cell, so a common error moves k2 and k0 together against k1, and ``integrator2_scale`` holds g2, and with it k0/k2, to 5%.
Three sigma of unit mismatch (0.9% sigma, section "DAC unit matching") takes 2.7% of that 5%, which leaves 2% for the cell's own error.
The loop model does not bind tighter: with dac2 and dac0 both moved from -20% to +20% and no noise, the peak SNDR read 66.9 to 69.5 dB and the longest run at 0.95 FS 41 to 44 bits (a one-off script on ``model/loop.py``, not committed), within the model's scatter between records.
The ``dac_cell`` deck feeds an ideal 1 uA into a stand-in of the bias generator's reference (three cascoded units, vcn from 2/3 uA into two 1 um by 12 um diodes), toggles q every period with 1 ns edges and holds both outputs at 0.35 V.

The first ``signoff run signoff/curwake_dac_cell.toml`` failed LVS because the schematic still included its wire-load file, whose ideal capacitors cannot be drawn, and the file is now gone.
The deck's first window ran from one edge to the start of the next, so it took the whole feedthrough of the rising edge and none of the falling one, and read 0.963 at ff_hot on the extracted cell.
Each window now runs from the middle of one edge to the middle of the next.
The extracted cell then reads 0.9984 to 0.9990 at tt, 0.9986 to 1.0001 at ss_cold and 1.0017 to 1.0073 at ff_hot, against 0.9985 to 0.9989 on the schematic (``signoff run`` on commit ce08243 and ``signoff sim --schematic`` runs of the same deck).

Bias generator layout
---------------------

The bias generator is drawn by ``layout/curwake_bias.py`` (89.9 um by 50.4 um, 4527 um2) in three rows.
The three reference units and the copies on vbp_aux and vcp, every one a whole 5 um by 16 um finger, stand in one mirror-symmetric row in the order dummy, XNU3A, XNU0A, XNU4A, XNU0B, XNU4B, XNU0C, XNU3B, dummy, so that all three sets share one centroid and the inner units see the same neighbours.
The reference's three cascodes sit between dummies of their own in the middle row, beside the vcn diodes (also between dummies), the reference switch, the wake-up follower with its enable and the power-down clamps.
The vcn mirror's folded pmos pairs stand in common centroid (XPU2A, XPU4A, XPU4B, XPU2B) in the top row, with the vcp diodes, the pmos clamps and the vbp park device in a well of their own and the power-down inverter's pmos in the vddl well.
Extraction finds 236.6 fF of wiring.

The block's row, ``copy_error``, holds a plain and a cascoded copy of the nmos unit to 2% of iref/3 over the clock period that starts 24 cycles after pd falls, which is the release, five cycles ahead of the valid at which ``wake_bias`` asks the same 2%.
The ``bias_cell`` deck loads vbn with 4 pF and vcn with 0.5 pF, feeds iref from the cascoded source of the ``dac`` bench and raises vdd_sw over 0.6 us as pd falls.
The drawn block passed DRC, LVS and the row at its first check, with 0.116, 0.519 and 0.385% at tt, ss_cold and ff_hot extracted, against 0.115, 0.518 and 0.385% on the schematic (``signoff run signoff/curwake_bias.toml`` on commit bf3af9e).
The copies have settled at the release, because 40 us later they read the same to the third digit.
The block's fault (``tests/faults/bias_cascode_gate_open.patch``) draws the cascode gates of the reference on a track of their own that never meets vcn, and LVS catches it, with vcn one nfet gate short in the layout.

Both cells extracted in the loop
--------------------------------

With both layout keys in ``signoff/curwake.toml`` each loop bench's cells.spice names the bias generator and the DAC cell as extracted by Magic.
``signoff sim`` runs at tt on commit 9be5bb6 against the same benches on its parent 008c66d (both cells schematics with wire loads):

.. list-table::
   :header-rows: 1

   * - bench, figure
     - both cells extracted
     - schematics, 008c66d
   * - ``startup``, ``bias_error_pct`` (row ``bias_startup``)
     - 0.128%
     - 0.133%
   * - ``dac``, ``dac_error_pct``
     - 0.068%
     - 0.068%
   * - ``dac``, output resistance of outp and outn
     - 1250 and 43478 MOhm
     - 1250 and 43478 MOhm
   * - ``wake``, ``bias_error_pct`` (row ``wake_bias``)
     - 1.046%
     - 1.024%
   * - ``wake``, ``valid_cycles``
     - 30.52
     - 30.52
   * - ``wake``, ``well_forward_mv``
     - 282.08 mV
     - 282.07 mV
   * - ``wake``, ``header_drop_mv``
     - 1.103 mV
     - 1.101 mV
   * - ``dc``, ``mean_error_pos`` and ``mean_error_neg``, nominal devices
     - 0 and 0 FS
     - 0.0078 and 0 FS
   * - ``dc``, ``power_uw``, nominal devices
     - 15.98 uW
     - 15.98 uW

The stream mean moves in steps of 1/128 FS over its 256 cycles, so the two ``dc`` figures differ by one step.
The wake-up bias error rises by 0.02 points with the extracted lines, and every other figure holds.
The ``dc`` runs were stopped after seven of their ten mismatch samples, which read at most 0.0078 FS at either sign on both trees, and they are not compared sample for sample.

Integrator 2 layout
-------------------

The drawn block is placed in rows by ``layout/curwake_integrator2.py`` on the primitives of ``layout/devices.py``, with the floating units of C2 in a capacitor row under the device rows and the grounded units in one over them.
It is 48.0 um by 113.8 um (5458 um2).
The input devices stand in common centroid over two rows (M1pa and M1na over M1nb and M1pb), each folded in a well of its own node and joined to the other well of that node by metal, as in integrator 1.
M2p and M2n sit beside their cascodes in small wells of the same nodes, so that mp and mn are short met1 links, and a ratio error between them and the quad only scales integrator 1's output and DAC2 alike.
The common-mode sense devices, the correction diode and the correction sinks form one row mirrored about the block's axis, with the diode on the axis.
The floating part of C2 is drawn as two units whose bottom plates sit on opposite plates, so each plate carries one top and one bottom plate of it, and the script draws the right-hand unit of each capacitor row as the mirror image of the left-hand one.
The schematic has the same two units (XC1 and XC4) instead of the single 9 um by 9 um unit, because LVS compares the units.

``signoff/curwake_integrator2.toml`` holds g2 of the block alone at 0.95 to 1.05 at every corner (``cell_scale``, ``int2_cell`` deck).
The deck drives the wells with the 2/3 uA that integrator 1 and DAC2 sink at the loop's balanced point and reads the output current into two diode loads a side, as the comparator's input presents them.
On the same schematic it reads 1.034 at tt, where the ``g2`` bench of ``signoff/curwake.toml`` reads 0.991.

The first pass drew its own cap_mim_m3_1 units, all four in one row over the top channel, and halved the 9 um unit into two 6.4 um by 6.4 um units.
It was clean in DRC and LVS but read g2 = 0.922, 0.878 and 0.903 at tt, ss_cold and ff_hot (``signoff run`` of the block configuration, extracted), against 1.034, 0.979 and 1.027 on the schematic without wire loads (``signoff sim`` with ``--schematic``).
Each plate carried about 40 fF of wiring, 18 fF of it to vss and 10.6 fF to the other plate, against the 5 fF of the estimated wire loads.
Halves of 5.7 um by 5.7 um, in the schematic and the layout together, gave 1.036, 0.988 and 1.015 (extracted, same configuration).
An earlier placement of that pass put the replica and the sense mirror in the top row under the capacitor tabs, and the script refused it because the tabs' risers met the row's own, so they moved beside the upper input devices.
The first run of the deck gave no figure, because it did not save vdd_sw for the well forward bias that it prints.

The kept pass takes the capacitor rows of ``layout/devices.py``, each with a channel of its own.
It is clean in DRC and LVS and reads g2 = 1.033, 0.986 and 1.012 at tt, ss_cold and ff_hot (``signoff run`` of the block configuration, extracted), with 38.9 fF of wiring on each plate, 20.0 and 20.9 fF of it to vss and 8.6 fF between them.
With the extracted block in the loop the ``g2`` bench at tt reads 0.993 for ``integrator2_scale``, the same as with the schematic and its estimated wire loads before the change (``signoff sim``, one run each).

The ``stability`` bench at tt reads 64.1 deg for ``cmfb_margin_int2`` with the extracted block, against 75.0 deg before.
The common-mode loop now crosses at 3.13 MHz instead of 3.57 MHz with less phase there, so a pole beyond the crossing has moved down.
The correction mirror's gate c carries 25 fF of wiring, of which 12.6 fF go to vss, and its pole is the likely one, which was not checked.
The input wells carry 40.4 and 41.8 fF against the 15 fF of the estimated wire loads.

With the layout key in the loop, the benches simulate the extraction of the layout as drawn, so the two planted faults of integrator 2 now patch the schematic and the layout script together and rebuild the layout.
With ``int2_cmfb_wrong_side`` applied the block is clean in DRC and LVS, and ``stability`` at tt reads 6.4 deg for ``cmfb_margin_int2``, with the loop crossing at 10.7 MHz.
With ``int2_transconductor_swapped`` applied the block is clean in DRC and LVS as well, and the ``model`` bench at tt reads -100 dB for ``sndr``, the figure of a stuck stream, with integrator 2's unity phase at -105 deg instead of +75 deg.
The ``model`` bench of the unpatched design at tt reads 63.0 dB, as in the design note "Source capacitance", where integrator 2 was a schematic.
With the extracted block the ``wake`` bench at tt reads 30.52 cycles to valid, 0.94% of bias error and 282 mV of well forward bias, and the ``dc`` bench at tt on nominal devices reads 0 FS of stream mean error at both signs and 15.99 uW.

Every block in the loop
-----------------------

With integrator 2, the DAC cell, the bias generator, the header, the level shifter and the input capacitor drawn, every leaf block of the loop is extracted, and only the top level's wiring is an estimate, written by ``layout/floorplan.py`` from the floorplan into ``netlist/curwake_wires.spice``.
The floorplan places the blocks at their drawn size in four columns, takes each top-level net as the rectilinear spanning tree of its ports on met3 with the kit's extraction capacitances, and brings chop, clk_cmp, rst_int and pd in along the top edge, so that the switching lines couple at most 0.7 fF into x1, x2, q and qb.

The first floorplan read 58.9 dB at tt with 2 pF per pin and 59.1 dB with 0.1 pF, against the 60 dB of ``transistor_sndr`` (``signoff sim`` of the ``sine`` bench on commit 14fa208, before the fixture's power-on state).
Against the 63.6 dB of the run of d591203, the second harmonic rose from -75.5 to -63.0 dBc and the third from -67.3 to -61.7 dBc.
That floorplan routed each net of a pair on its own spanning tree, so x1p and x1n carried 21.3 and 16.3 fF and inp and inn 15.1 and 13.6 fF, and it put q and qb side by side at the closest spacing over about 400 um.
The second floorplan takes a port as its labelled track, routes x1 and x2 as pairs of equal length 1.2 um apart, and orders the columns so that x2 runs 127 um instead of about 230 um.
It read 61.8 dB at tt (``signoff sim`` of the sine deck at reltol 2e-3 on commit 7543dfc), and the same tree with the estimated wire loads of 008c66d read 63.2 dB, with integrator 2 a schematic 61.9 dB and with the DAC cells schematics 62.7 dB (one-off trees from 7543dfc, reltol 2e-3), so the drawn blocks and the top-level wiring each cost about a decibel and the records scatter by about as much.

The floorplan's q and qb loads are about 73 fF a side with 18.3 fF between them, against the 32 fF that the retiming flip-flop was sized for, and the flip-flop took 8.5 ns at ss_cold with that load.
Its drivers, slave gates and master buffers are now wider and its slave nodes run apart in the channel (design note "Retiming flip-flop layout"), which brings the delay to 4.4 ns at ss_cold.

With every block extracted the ``sine`` record took about 64 CPU minutes at ngspice's default reltol of 1e-3, over the 50-minute limit of one run.
The 100 us start of the record took 198 s at 1e-3, 151 s at 2e-3, 201 s with trtol 20 and 258 s with gear integration (``signoff sim`` runs at tt), and the whole record at 2e-3 took about 49 minutes on a busy machine, so the ``sine`` deck now runs at reltol 2e-3.
On the same tree (7543dfc, tt, 2 pF per pin) the record read 62.0 dB at 1e-3 in about 63 minutes and 61.8 dB at 2e-3, a difference within the scatter of one record.

Run time
--------

The rows added with the fourth review were costed before they were run, at the CPU minutes of the whole run of 4b4e263 (about 6 a ``dc`` run, 0.75 an ``integrator`` run, 39 a ``sine`` run) and of single ``signoff sim`` runs here (about 15 a ``starts`` run with its block decks, 0.6 a ``comparator`` run).

.. list-table::
   :header-rows: 1

   * - row
     - bench
     - corners and samples
     - source
     - runs
     - CPU minutes
   * - ``stream_mean_pos_extremes``, ``stream_mean_neg_extremes``
     - dc
     - 5 samples at ss_cold and at ff_hot
     - 2 pF
     - 10
     - 60
   * - ``integrator_gain_worst_mismatch``
     - integrator
     - 10 samples at ss_cold
     - 2 pF
     - 10
     - 7.5
   * - ``transistor_sndr_low_source``
     - sine
     - tt
     - 0.1 pF
     - 1
     - 39
   * - ``clean_starts``, ``clean_starts_low_source``
     - starts
     - tt, ss_cold, ff_hot, and tt
     - 2 pF, and 0.1 pF
     - 4
     - 60
   * - comparator offset rows
     - comparator
     - 10 samples at tt and at ss_cold
     - none
     - 20
     - 12

They add about 180 CPU minutes to the 177 of the fresh-clone run of 69f3449, about 360 in all, or 45 minutes on 8 cores if the runs pack perfectly.
The two ``sine`` runs take about 40 minutes each and must start first, so the whole ``.ci/run`` is expected near 55 to 65 minutes of wall time.
No row is dropped, and the low-end source runs only where a row names it.


CPU minutes of each bench in the whole ``.ci/run`` of commit d90a772 in a fresh clone (2026-12-24, empty HOME), with every block extracted, taken from each run folder's first and last file on the 8-core machine that the run kept busy, so they are upper figures.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU minutes
   * - dc
     - 23
     - 181.8
   * - sine (2 pF and 0.1 pF)
     - 2
     - 82.4
   * - starts (with its block decks)
     - 4
     - 55.5
   * - integrator
     - 23
     - 19.3
   * - agree (with its block decks)
     - 3
     - 17.6
   * - comparator
     - 23
     - 16.8
   * - wake
     - 3
     - 6.5
   * - overload
     - 1
     - 5.7
   * - model (with its block decks)
     - 3
     - 5.0
   * - startup
     - 3
     - 3.7
   * - pdown, flow, stability, g2 and seqbench
     - 7
     - about 3.5
   * - faults (stability, model at every corner, seqbench)
     - 5
     - about 12
   * - the nine block configurations
     - 27
     - about 1

The whole run is about 410 CPU minutes, and the ``.ci/run`` took 61.4 minutes of wall time (3682 s), with the faults of ``curwake`` at about 3.5 minutes.
Both ``sine`` runs, at reltol 2e-3, started first and took about 41 minutes each on the loaded machine, so the longest single run stays under 50 minutes.
The low-source row then sat in a limits file of its own, because signoff starts the rows of limits files first, and from ``signoff/curwake.toml`` its run would have started only after every locked row's, about 30 minutes in; it now stands in ``benches/curwake_records.toml`` (design note "Solver tolerances").

In-band error at -3 dBFS
------------------------

The whole run of d90a772 read 61.7 dB at tt in the ``sine`` bench, and ``signoff sim`` runs of cd41217 read 60.4 dB at ss_cold and 62.2 dB at ff_hot, each limited by the third harmonic at -61.6 to -63.4 dBc (every block extracted, estimated top-level wiring, noiseless transient).
To rank the mechanisms, one-off ``sine_short`` runs at tt (2048 cycles, -3 dBFS at 3.75 kHz, 2 pF per pin) removed one at a time on copies of commit 20e738d.
The short record has 16 in-band bins, so the ranking goes by the third harmonic, taken over the window's main lobe.

.. list-table::
   :header-rows: 1

   * - change to the extracted loop
     - HD3
     - SNR without harmonics
     - SNDR
   * - none
     - -65.7 dBc
     - 64.5 dB
     - 62.0 dB
   * - every block as its schematic
     - -66.2 dBc
     - 71.4 dB
     - 64.9 dB
   * - integrator 1 as its schematic
     - -65.6 dBc
     - 66.4 dB
     - 62.9 dB
   * - integrator 2 as its schematic
     - -64.4 dBc
     - 66.2 dB
     - 62.2 dB
   * - comparator as its schematic (its kickback without the drawn coupling)
     - -65.2 dBc
     - 74.0 dB
     - 64.6 dB
   * - retiming flip-flop as its schematic (q and qb skew and edges)
     - -63.8 dBc
     - 65.5 dB
     - 61.5 dB
   * - DAC cells as their schematic (DAC2 and DAC0 pulses)
     - -65.8 dBc
     - 73.4 dB
     - 65.0 dB
   * - input capacitor as its schematic
     - -66.4 dBc
     - 63.5 dB
     - 61.7 dB
   * - no top-level wiring
     - -66.5 dBc
     - 70.3 dB
     - 64.9 dB
   * - no q and qb wiring
     - -63.2 dBc
     - 67.1 dB
     - 61.7 dB
   * - input chopper parked after release (no edges against the pins' and wells' charge)
     - -68.2 dBc
     - 66.3 dB
     - 64.1 dB
   * - integrator 1's transconductor as an ideal weak-inversion pair (tanh, n Vt 34.9 mV), schematic
     - -65.8 dBc
     - 72.7 dB
     - 64.9 dB
   * - the same transconductor made linear at the same gm, schematic
     - -70.0 dBc
     - 65.3 dB
     - 64.0 dB

No drawn block and no wire moves the harmonic by more than about 2 dB, which is what the noiseless loop moves by when anything in it changes, so the layout is not the cause.
The input chopper's edges are worth about 2.5 dB and the transconductor's compression about 4 dB.
The ideal pair reproduces the transistor pair, and the linear one at the same gm removes most of the harmonic that the loop adds to its own.

The quantizer sets the rest.
The loop of ``model/synthesis.py`` with ideal blocks, integrated by ``model/loop.py`` without noise, reads 67.3 to 70.6 dB and -69.9 to -74.8 dBc over twelve phases of the same 4096-cycle record (median 67.7 dB and -72.2 dBc), and at -1 dBFS its third harmonic is -61.2 dBc.
With the blocks of tt (``model`` bench, extracted integrator 1) it reads a median of 66.2 dB and -69.1 dBc, and with each block figure set ideal in turn the harmonic moves most with k1 (-73.8 dBc at 1.33 times the measured k1, the synthesis' value) and integrator 2's input pole (-76.7 dBc without it).
A noiseless record depends on its phase by about 6 dB of harmonic in the model, so every single transistor record is a rough figure.

The budget at -3 dBFS, in dB against the signal, from these runs and the model at tt:

.. list-table::
   :header-rows: 1

   * - term
     - level
     - from
   * - quantization noise
     - -73.4 dB
     - ideal loop, median of twelve phases (model)
   * - the quantizer's own third harmonic
     - -72.2 dBc
     - ideal loop (model)
   * - thermal noise
     - -69.7 dB
     - ``model`` bench blocks at tt, with and without thermal noise (model, .noise estimate)
   * - flicker noise
     - under -80 dB
     - the same with flicker alone (model, .noise estimate)
   * - transconductor compression, third harmonic
     - about -68 dBc
     - linear against tanh transconductor (transistors, short record)
   * - input chopper edges, third harmonic
     - about -69 dBc
     - chopper parked (transistors, short record)
   * - low k1 and integrator 2's input pole, third harmonic
     - about -72 dBc
     - tt blocks against ideal (model)
   * - drawn blocks and wiring
     - within the record's scatter
     - schematic against extracted (transistors, short record)

The harmonic terms add with their phases, so the shares are approximate.

DAC1 behind the mirrors
-----------------------

With DAC1 ahead of the input chopper the pins carry u - v, so each well swings with DAC1's square wave.
Moving DAC1 behind the mirrors leaves the pins the input alone.
Before any drawing, two one-off ``sine_short`` runs at tt on copies of 20e738d (integrator 1 as its schematic without its DAC1 devices) stood ideal sources in for the moved DAC, with the pins still drawing DAC1's common mode so that the mirrors kept their operating point:

.. list-table::
   :header-rows: 1

   * - DAC1 as ideal sources
     - HD3
     - SNDR
   * - at the mirror outputs yp and yn, its polarity from q and chop
     - -52.5 dBc
     - 52.2 dB
   * - at the capacitor plates, its polarity from q alone
     - -52.9 dBc
     - 52.6 dB
   * - ahead of the input chopper, as built (integrator 1 schematic)
     - -65.6 dBc
     - 62.9 dB

Both placements raise the third harmonic by 13 dB.
With DAC1 at the pins the loop forces the mirror's output, not its input, to follow the stream, so the mirror's curve acts on input and feedback alike and cancels to first order.
Behind the mirrors the curve acts on the input alone, and the wells' DC curve shows directly (the ``model`` bench's sweep at tt gives the pins' differential voltage a cubic term of about 1% of the linear one at full scale, about -58 dBc at -3 dBFS before any dynamics).
The mirror's ratio error would also become a gain error between input and feedback.
DAC1 stays ahead of the input chopper.

Noise of the transistor loop
----------------------------

ngspice's devices are silent in transient, and .noise sees both choppers of integrator 1 parked, so for every device between the choppers its baseband density is wrong (their flicker leaves the band in the running loop, and their white noise folds down from the chopper's harmonics through the wells' pole).
The ``sine_noise`` bench carries integrator 1's own noise into the loop.
At the start of the run ``benches/noisebench.py`` runs ``benches/int1_noise.sp`` (.noise of integrator 1 with DAC1 and every load, on the run's own cells and corner), groups the devices by the nodes where their drain current enters (xp, xn, sxp, sxn, mp, mn, yp, yn, scp, scn, ts, the pins for DAC1's tails), and writes a table of seeded samples that XSPICE ``filesource`` sources play as held steps of a quarter clock period, aligned to the chopper edges.
The devices between the choppers get white noise alone, and DAC1's tails and the output transconductor get white and flicker noise, the flicker as a sum of equal held parts whose steps double from 1.56 us to the record length (-10.2 to -10.9 dB per decade from 1 to 80 kHz).
DAC1's tail noise enters at the pin that q or qb selects.

Three ways of seeding failed first: ``.option seed`` in the deck is overridden by the header's, ``setseed`` is refused by signoff because a deck simulates one sample, and ``trrandom`` steps that land on a pulse corner stop the run with a time step too small.
The seed is the deck parameter ``noise_seed``, so the table repeats exactly for one seed and differs for another.

The ``int1_chopped`` bench checks the sources.
It runs integrator 1 chopped, with every load and a servo, once with the sources and once with a comb of tones at each injection point (multiplied by the chopper's sign between the choppers), and compares the measured output density with each source's density times its measured gain, over 60 bins of 5 kHz from 5 to 300 kHz (a 200 us record holds three bins under 20 kHz).
At tt it read -0.36 dB at seed 1 and +0.38 dB at seed 2, with 0.44 and 0.58 dB of scatter between bins, against the 1 dB of ``injected_noise_density`` (``signoff sim`` runs on the branch that built it, 3.2 to 4.2 CPU minutes each).

The first noisy record, on the three-unit transconductor before the change of "Integrator 1 transconductor", read 59.4 dB at tt (seed 1, HD3 -64.5 dBc, SNR without harmonics 65.3 dB, 42.3 CPU minutes), against the 60 dB of ``transistor_sndr_noise``.
With four tail units the whole run of 00ea923 read 61.5 dB (HD3 -71.4 dBc, SNR without harmonics 62.5 dB), where thermal noise sets the figure, but the four units were taken back (design note "Integrator 1 transconductor"), so ``transistor_sndr_noise`` stands in ``signoff/pending`` at 59.4 dB.
Noise sources are left out where they carry only common mode (the sense pair and its mirror, the replica bias), in the bias generator's lines, the chopper switches, integrator 2, DAC2, DAC0 and the comparator.

Thermal noise of integrator 1
-----------------------------

The input-referred white noise of integrator 1 is 2.77 pA/sqrt(Hz) at tt and 2.78 at ss_cold (``int1_noise`` with ``--schematic``, root-sum-square of each device's median density from 1 to 100 kHz), against the 1.5 pA/sqrt(Hz) that a 64 dB loop needs.
By device, the white densities at tt are, largest first:

.. list-table::
   :header-rows: 1

   * - devices
     - between the choppers
     - each, pA/sqrt(Hz)
     - share of the power
   * - common-mode correction sinks Mcp2-4, Mcn2-4
     - yes
     - 0.886
     - 62%
   * - mirror outputs M2p, M2n
     - yes
     - 0.78
     - 16%
   * - well sinks Mxp2-4, Mxn2-4
     - yes
     - 0.375
     - 11%
   * - input devices M1pa, M1pb, M1na, M1nb
     - yes
     - 0.33
     - 6%
   * - DAC1 tails Mdu1-3
     - no
     - 0.374
     - 5%
   * - output transconductor Mtp, Mtn
     - no
     - 0.13
     - under 1%

``make noise-table`` writes the whole table at 1 and 10 kHz for tt and ss_cold.
The correction sinks and mirror outputs sit at the mirror outputs, where the 1:0.5 mirror refers them to the input times two.
Three schematic attempts were made (``signoff sim`` of ``int1_noise``, ``integrator`` and ``stability`` with ``--schematic`` on copies of ce8b866), each judged also by the figure of merit SNDR + 10 log10(20 kHz / P), 152.6 dB with 61.7 dB and 16.1 uW.

.. list-table::
   :header-rows: 1

   * - attempt
     - white noise at tt
     - rows
     - figure of merit
   * - correction mirror and sinks at l = 4, same current
     - 2.63 pA/sqrt(Hz)
     - margin 53.8 to 57.9 deg
     - 152.6 dB
   * - sinks at w = 1, l = 16, grounded plates of 3.9 pF, one C1 unit less
     - 2.23 pA/sqrt(Hz)
     - gain 36.4 dB at ss_cold, margin 51.3 to 59.5 deg
     - 152.6 dB
   * - a 1:1 mirror on the second, with twice the correction current and 11 C1 units
     - 1.83 pA/sqrt(Hz)
     - margin 41.8 deg at ff_hot and 44.4 deg at tt, against 45
     - 152.1 dB (2 uA more)

A longer sink hardly leaves moderate inversion, because the threshold falls with length, and a sink in strong inversion runs in triode under the shared cascode (scp at 0.11 V), which still lowers its noise but costs output resistance.
Long sinks load the correction mirror's gate, whose pole then takes the common-mode margin, and twice the correction current doubles the common-mode loop's gm.
The input side alone, well sinks, DAC1's tails and the input devices, is 1.30 pA/sqrt(Hz), so 1.5 pA/sqrt(Hz) needs degenerated well sinks and a quieter DAC1 unit as well as a mirror ratio above 1:1, with the C1 area and power that brings.
The row stays in ``signoff/pending`` with its best figure, 1.83 pA/sqrt(Hz) (schematic, margin missed), or 2.23 pA/sqrt(Hz) with every row met, and no attempt was drawn.

Degenerated correction sinks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The correction sinks of each side now share a res_high_po resistor of about 200 kOhm in their sources, and the correction diode has three times that resistor, so the mirror keeps its ratio of three a side.
With 0.15 V across the resistor the sinks' own noise falls by about (1 + gm R)^2, and the side's noise is close to the resistor's 4kT/R, against about 2qI for the undegenerated sinks.
The sinks and the diode are now w = 2 um, l = 0.5 um, which keeps the diode's gate, node c, at 0.70 V at ss_cold with the resistor's drop, so that Mm1 keeps 0.2 V.
Every figure below is from ``signoff sim`` with ``--schematic`` and no mismatch, on working copies of e5d80ef for the attempts and on a20102f for the last row (commit of the change).

.. list-table::
   :header-rows: 1

   * - attempt
     - white noise at tt
     - gain at tt, ss_cold, ff_hot
     - common-mode margin
     - drawn
   * - as built, e5d80ef
     - 2.77 pA/sqrt(Hz)
     - 55.6, 39.4, 60.6 dB
     - 78.6 to 80.9 deg
     - yes
   * - degenerated sinks without a cascode
     - 1.97 pA/sqrt(Hz)
     - 36.8, 33.4, 34.7 dB
     - 71.4 to 76.6 deg
     - no
   * - degenerated sinks under their cascode, its gate from a vcp copy into a diode and resistor
     - 1.96 pA/sqrt(Hz)
     - 58.0, 38.8, 46.2 dB
     - 66.5 to 69.2 deg
     - no
   * - the same with the gate's current from a vg copy, a20102f
     - 1.96 pA/sqrt(Hz)
     - 55.8, 40.6, 44.0 dB
     - 67.1 to 70.7 deg
     - no

Noise is the root-sum-square of the white column of ``int1_noise`` (poly resistors included), gain is the ``integrator`` bench, and the margin is ``int1_cm_pm_deg`` of the ``stability`` bench at tt, ss_cold and ff_hot.
Without a cascode the sink's output resistance, ro (1 + gm R), is too low for the gain.
The cascode cannot stay on vcn, which leaves scp only 0.11 to 0.14 V, under the resistor's drop.
Its gate, vcs, is made by a diode at the cascodes' density over a resistor of 0.26 V, so scp follows that resistor's drop and sits 0.09 to 0.14 V above the sinks' sources, while the cascodes keep 0.13 V at ff_hot, where the plates are lowest.
Its current first came from a copy of the vcp diode, which runs in strong inversion at ss_cold and falls into triode with vcs at 0.76 V, so the sinks kept only 0.04 V there.
A copy of the replica Mr1 on vg keeps about 0.30 uA at ss_cold and 0.33 uA at tt.
That branch is the added current, and ``int1_op`` reads 5.51 and 5.80 uA of supply at ss_cold and ff_hot against 5.31 and 5.49 uA before.

On a20102f the white noise is 1.96, 1.94 and 2.08 pA/sqrt(Hz) at tt, ss_cold and ff_hot.
The mirror outputs M2p and M2n are now the largest part (0.78 pA/sqrt(Hz) each), then the well sinks, DAC1's tails, the two correction resistors (0.60 each) and the input devices.
With 10 mismatch samples at ss_cold the gain is 36.3 to 43.4 dB, and the ``wake`` bench reads 0.24 and 0.14% of bias error at tt and ss_cold, so the release stays clean with the correction still carrying the whole output-branch current.
The ``int1_op`` peak forward bias is unchanged (281.6 and 324.6 mV at ss_cold and ff_hot).
C1 and the output transconductor are unchanged, so k1 is too.
``benches/noisebench.py`` takes each resistor with the points sdp, sdn (sinks) and dcp, dcn (resistors), and joins resistor segments in series, as extraction writes a folded resistor, into one point.
The ``int1_chopped`` bench with ``--schematic`` at tt reads +1.28 dB at seed 1 and -0.35 dB at seed 2 (0.53 and 0.47 dB of scatter), against -0.35 dB at seed 1 for e5d80ef.
The seed-1 excess lies in the bins from 50 to 100 kHz (+4.9 dB there, +2.3 dB for e5d80ef), where the added points change the draws, so it is taken as the draw and not as a wrong source, but the 1 dB row is missed at that seed.

The resistors are drawn in one stack of 20 res_high_po_0p35 units of 107 um, side by side at a 0.83 um pitch above the lower capacitor row.
From the bottom it holds a dummy, Rcs (eight units), Rcp (two), Rcd (six), Rcn (two) and a second dummy, so Rcp and Rcn stand symmetrically about the diode's resistor.
Each resistor is a serpentine of whole units joined on li, which puts both of its ends at the left heads, where met2 columns take them up to the stack's own channel.
The dummies are shorted to vss, and LVS drops them.
The unit (``Block.resistors`` in ``layout/devices.py``) follows Magic's res_high_po cell, with 2.08 um contact heads, a 0.19 x 2.0 um licon in each, and npc, psdm and rpm over the poly.
Mcsg stands in the vdd_sw well of the replica, Mcs next to the correction diode, and the wider sinks take the room of the gaps that centre their rows.
Integrator 1 grows from 110.6 x 208.6 um to 112.0 x 233.5 um, and the floorplan to 396.3 x 233.5 um.

On 96c13af, whose drawing is that of d04ba6a, ``signoff run signoff/curwake_integrator1.toml`` is DRC clean in Magic and KLayout and matches in LVS, and extraction keeps the names dcp, dcn, dcd, rcs and vcs.
Its verdict is OPEN on ``well_forward_bias`` alone (315.9 mV at ff_hot, extracted), and the ``merged_input_wells`` fault is still caught by LVS.
The figures below are ``signoff sim`` runs of 12d1161 with integrator 1 extracted and no mismatch.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - DC gain (``integrator``)
     - 44.1 dB
     - 37.3 dB
     - 43.1 dB
   * - ``int1_cm_pm_deg`` (``stability``)
     - 52.2 deg
     - 59.1 deg
     - 51.7 deg
   * - white noise (``int1_noise``)
     - 1.98 pA/sqrt(Hz)
     - not run
     - not run

The rows ``integrator_gain_corners`` (at least 30 dB) and ``cmfb_margin_int1`` (at least 45 deg) are met.
The block as drawn before the change (618b8b5, extracted and run the same way) reads 45.0, 37.1 and 45.9 dB and 73.4, 75.3 and 71.4 deg at tt, ss_cold and ff_hot.
The gain therefore holds, with its usual gap to the schematic, but the margin loses 16 to 21 deg against the 10 to 12 deg that the schematic loses, and the common-mode crossing falls from 2.0 to 2.2 MHz to 1.3 to 1.6 MHz.
Node c carries 41.6 fF of extracted wiring (38.9 fF before), and the degenerated diode gives it several times its former impedance, so its pole is the likely cause, which no bench has confirmed yet.
The new nets add 36 fF each on dcp and dcn, 17 fF on dcd, 20 fF on rcs and 26 fF on vcs, mostly their tracks and trunks from the resistor stack.
The white noise is the root-sum-square of the white column over all 113 extracted devices, against 1.96 pA/sqrt(Hz) in the schematic.
The mirror outputs lead (0.80 pA/sqrt(Hz) a side), then the well sinks and DAC1 (0.65 each) and the correction resistors (0.61 a side, both units of a chain joined).
The bench's printed injection points add up to 2.41 pA/sqrt(Hz) in root-sum-square.

Integrator 1 transconductor
---------------------------

Integrator 1's output transconductor had three tail units (1 uA), and its output must reach DAC2's current, so it swung over a large share of its tail and compressed x1 (design note "In-band error at -3 dBFS").
The same transconductor also set k1 22 to 28% under the synthesis' value (``model`` bench, f_u of 28.7 to 31.2 kHz against 39.9 kHz), and it biases integrator 2's wells, whose input pole the model also ranks high.
In the weak inversion that the pair runs in, its gm, integrator 2's well conductance and the linear range's share of the swing all follow the tail, so a fourth unit raises k1 by about a third, to the synthesis' value, speeds integrator 2's input by about as much and eases the compression.
C1 stays at six units.

The attempts against the targets of at least 66 dB at tt and 64 dB at ss_cold and ff_hot (``sine`` bench, -3 dBFS, 2 pF per pin, noiseless, every block extracted), 64 dB at tt with 0.1 pF, and HD3 at or under -72 dBc:

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ff_hot
     - tt, 0.1 pF
   * - three tail units, as drawn before (``signoff sim`` runs of cd41217)
     - 61.75 dB, -62.9 dBc
     - 60.39 dB, -61.6 dBc
     - 62.19 dB, -63.4 dBc
     - 61.77 dB, -63.1 dBc
   * - DAC1 behind the mirrors, ideal sources (design note "DAC1 behind the mirrors", short record)
     - 52.6 dB, -52.9 dBc
     -
     -
     -
   * - four tail units (drawn, taken back)
     - 63.66 dB, -65.6 dBc
     - 64.55 dB, -67.1 dBc
     - 65.00 dB, -66.5 dBc
     - 66.84 dB, -69.0 dBc
   * - five tail units and eight C1 units (drawn, block 148.6 um wide, floorplan redrawn)
     - 63.91 dB, -64.8 dBc
     - 62.47 dB, -64.2 dBc
     - 63.67 dB, -65.8 dBc
     -

The four-unit figures come from ``signoff sim`` runs of the ``sine`` bench on a copy of commit e4557ea with the earlier wire file (vbn 0.6 fF longer), and the five-unit ones from a copy with its own floorplan.
The four units meet 64 dB at ss_cold, at ff_hot and with 0.1 pF, and raise every figure by 2 to 5 dB.
At tt this record stays at 63.7 dB, while the whole run of 00ea923, whose only difference is 0.6 fF less on vbn from the redrawn floorplan, read 66.57 dB and -67.8 dBc at tt and 66.62 dB and -69.4 dBc with 0.1 pF.
A noiseless record thus moves by 3 dB with a change at the level of numerical noise, and 66 dB at tt is inside that scatter rather than met.
No corner reaches -72 dBc, which the quantizer alone gives at -3 dBFS (design note "In-band error at -3 dBFS").
With integrator 1's noise (``sine_noise``, same run) the record reads 61.5 dB with HD3 at -71.4 dBc, so the noise dithers the harmonic away and sets the figure.
The fifth unit with two more C1 units keeps k1 and eases the compression further, but reads no better at tt and 1.3 to 2.1 dB worse at the extreme corners, so the remaining harmonic is not the compression alone, and the wider block was not kept.

The four units failed the whole run of 00ea923 on ``clean_starts`` at ss_cold.
Two power-up bursts at +0.9 and -0.9 FS ran 35 and 37 equal bits after a clean release, against the 28 that the loop model allows with the block figures of that corner and the input moved 0.03 FS toward full scale, while tt and ff_hot kept within the model's 30 and 31.
The model's bound at ss_cold was 27 to 28 with three units as well, so the longer runs come from the transistor loop with four units and not from the model, and their cause near full scale at ss_cold (integrator 2's wells carry a third more current there) was not found in the time left.
Integrator 1 went back to three tail units, as drawn in d90a772, and the 66 dB at tt and the -72 dBc stay in ``signoff/pending`` with the figures above.

The four units came back in fc0703c, because the loop model with the transconductor's compression reads 57.1 to 58.0 dB with three (design note "Loop model against the noisy transistor loop").
With the degenerated correction sinks as well (bc41a35), ``signoff sim`` of ``starts`` at ss_cold with 2 pF again counts three bursts over the model's bound: +0.9 and -0.9 FS from power-up ran 38 and 36 equal bits against 28, and -0.7 FS after an overload trip ran 9 against 8.
The model carries the compression now and still allows 28, so the transistor loop near full scale at ss_cold is less stable than the model, and its cause (integrator 2's wells carry a third more current with four units) was not found in the time left.
No burst tripped the overload detector or started late, and every valid came 5.5 cycles after release (7.5 after the trip at +0.8 FS).
``clean_starts`` stands in ``signoff/pending`` with these figures.
On the design taken back (commit 4a5caa6), ``signoff sim`` of ``starts`` at ss_cold counts no stuck burst with 2 pF and with 0.1 pF, and ``agree`` at reltol 2e-3 reads at most 0.0078 FS over the three corners.

With four units (before they were taken back), integrator 1 drew 0.33 uA more and integrator 2's wells carry a third more current.
The ``integrator`` bench read 45.0, 37.1 and 45.9 dB at tt, ss_cold and ff_hot (from 42.9, about 34.5 and 42.9 dB), ``stability`` 71.4 to 75.3 deg for integrator 1's common-mode loop and 60.0 to 68.6 deg for integrator 2's, and ``g2`` 1.033 at tt, inside ``integrator2_scale`` (``signoff sim`` runs with ``--samples 0``).
The drawing took the fourth unit in the tail row without growing, and stayed clean in DRC and LVS.

Loop model against the transistors
----------------------------------

The loop model's input node is linear and its x1 linear, so it reads 66 dB and more at tt without noise while the extracted loop read under 62 dB.
Two mechanisms were built into ``model/loop.py``, each from a sweep in the ``model`` bench at the same corner, and measured, and both were taken back out before the end (last paragraph).

The wells' DC curve alone did not explain the harmonic.
A sweep of the pin current from -1.1 to +1.2 uA reads the well resistance rising from 125 kOhm at 2.6 uA of device current to 185 kOhm near 1 uA and falling again to 126 kOhm near 0.3 uA, because the input device's drain is its own well and its drain voltage shrinks with the forward bias.
The odd part of the curve nearly cancels between the pins, about -1% of the linear term at full scale, where an exponential well would give +4 to +8%.
With it the noiseless model still read 2.5 to 5 dB over the three-unit transistor records and its HD3 5 to 7 dB under them (``model`` bench runs on 7c26ebd, tt, ss_cold, ff_hot and tt with 0.1 pF).
An exponential well at 1 uA with no input capacitor reproduces the old 0.1 pF loss (46.2 dB against 46.5 dB in transistors), so the model's charge sharing is right, and the wells of the drawn circuit are simply straighter.

Integrator 1's output now compresses as X tanh(x1 / X), with X fitted to a DC sweep of the capacitor voltage that reads the transconductor's output current (tail 1.18 uA and linear range 78 mV at tt, ``model`` bench on adcbb77).
``model/compare.py`` runs the noiseless model on the sine bench's window (release at the rising edge of cycle 30, window from the sixth decision, input phase of the deck) and over eight phases.

.. list-table::
   :header-rows: 1

   * - setting
     - transistors, four tail units
     - model with compression, deck's phase
     - model, median HD3 over eight phases
     - model without compression, deck's phase
   * - tt, 2 pF
     - 63.66 dB, -65.6 dBc
     - 64.45 dB, -65.3 dBc
     - -65.3 dBc
     - 66.36 dB, -70.5 dBc
   * - ss_cold, 2 pF
     - 64.55 dB, -67.1 dBc
     - 62.60 dB, -63.5 dBc
     - -63.6 dBc
     - 68.38 dB, -72.5 dBc
   * - ff_hot, 2 pF
     - 65.00 dB, -66.5 dBc
     - 61.89 dB, -64.5 dBc
     - -64.1 dBc
     - 67.66 dB, -74.8 dBc
   * - tt, 0.1 pF
     - 66.84 dB, -69.0 dBc
     - 63.17 dB, -64.0 dBc
     - -65.2 dBc
     - 68.87 dB, -73.7 dBc

The model tracks the transistors within 1 dB at tt with 2 pF only.
At ss_cold, ff_hot and with 0.1 pF it overstates the compression by 2 to 4 dB.
Two causes are likely and neither is settled: the DC sweep loses its servo beyond about ±0.13 V at ss_cold and ff_hot, where the capacitor's state falls onto a latched solution, so the fit leans on the middle of the curve, and a single noiseless record moves by several dB with its phase (eight phases at tt span -64.1 to -66.8 dBc with the compression, and twelve spanned -66.4 to -72.1 dBc without it).
With the compression the ``sndr`` row's model read 60.8 dB at tt and 60.1 dB at ss_cold (one-off ``model`` runs on adcbb77), a thin margin that came from the model's pessimism at ss_cold, against 64.5 dB in the noiseless transistor record there.

Both mechanisms were in the whole run of 00ea923, which failed.
Its ``model`` bench printed the noiseless window's figures after ``sndr_db`` and exited with an error on a stuck stream, so the planted swap of integrator 2's transconductor gave the ``sndr`` row no value instead of a failing one, and the fault was not caught.
The wells' curve also moved the ``starts`` bench's bound at tt and -0.9 FS from 30 to 29 equal bits (``model`` bench blocks of the three-unit design), so it would have judged the three-unit loop against a lower bound than the earlier whole runs that it passed.
With no time left to repeat the whole run, the model went back to its linear input node and linear x1 as in d90a772, and the agreement target stays in ``signoff/pending``.
The ``sndr`` row's about text is in the locked limits file and names neither mechanism.

Loop model against the noisy transistor loop
--------------------------------------------

The ``sndr`` row read 62.4 to 62.6 dB from the model while the noisy transistor record read 59.4 dB at tt, for two causes in the ``model`` bench.
Its input noise was the white term of a fit from 10 Hz to 300 kHz of .noise's input-referred density with white, 1/f and f^2 terms.
The chopped devices' flicker is not a clean 1/f, so the fit gave part of their white noise to the 1/f term, and the fit's white term read 2.34 pA/sqrt(Hz) at tt where the sum of every device's white noise reads 2.82 pA/sqrt(Hz) (four tail units, extracted).
And the model's x1 was linear, so it carried none of the transconductor's third harmonic.

The model now takes its input noise from the ``int1_noise`` deck, the same .noise run that sizes the noisy sine bench's sources, as the mean from 1.25 to 20 kHz of every device's white noise and the flicker of the devices outside the choppers, referred to the input (``benches/noisebench.py``, ``in_band_input``).
DAC1's tails give their white noise there and their flicker apart, steered by the bit, as before.
Integrator 1's output is X tanh(x1 / X) in the model, with X fitted to a DC sweep of the ``transconductor`` deck, which forces the capacitor's voltage across the plates and leaves the common mode to integrator 1's own loop.
A servo on the pins, which held the plates in the first attempt at this (design note "Loop model against the transistors"), fell onto a latched state beyond 0.13 V at ss_cold and took up to 9 minutes a sweep, and the forced plates converge at every step in about a minute.
The ``starts`` and ``agree`` benches run the model without noise and skip the .noise deck.

With three tail units the tanh gave the noiseless model -59.2 to -60.2 dBc of third harmonic over six phases of the sine bench's window at tt, against -62.9 dBc for the noiseless transistor record (``signoff sim`` of the ``model`` bench on f787f49), so the compression alone, without the input chopper's edges, already overstates the transistors' harmonic there by about 3 dB.
The ``sine_noise`` bench now also runs the model on its own window, with the release and input phase of the record, the same 4096 cycles and bins, block figures and noise from its own block simulations, and the mean SNDR of six noise seeds, and ``model_tracks_noisy_sine`` holds the model within 1 dB of the record.

With this model the ``sndr`` row was missed, and two changes to integrator 1 were made against it (``signoff sim`` runs of the ``model`` bench, every block extracted):

.. list-table::
   :header-rows: 1

   * - integrator 1
     - tt
     - ss_cold
     - ff_hot
     - input noise at tt
   * - three tail units, as drawn in d90a772 (f787f49, noise from the in-band mean of the wide fit)
     - 57.97 dB
     - 57.12 dB
     - 57.58 dB
     - 2.42 pA/sqrt(Hz)
   * - four tail units (618b8b5, noise by device)
     - 59.93 dB
     - not run
     - not run
     - 2.82 pA/sqrt(Hz)
   * - four tail units and the degenerated correction sinks (bc41a35)
     - 61.43 dB
     - 60.74 dB
     - 60.87 dB
     - 1.98 pA/sqrt(Hz)

The first row's noise is the intermediate estimate, the in-band mean of the wide fit less its 1/f term, so with the noise by device it would read lower still.
The four units raise the compression scale X from 2.14 to 2.73 and k1 from 0.180 to 0.224 at tt, and the degenerated sinks cut the input noise power by half (design note "Degenerated correction sinks").
Every corner peaks at -3 dBFS, and ss_cold keeps 0.74 dB over the 60 dB.

On bc41a35 the transistor records at tt read 62.48 dB with integrator 1's noise (``sine_noise``, seed 1, HD3 -66.7 dBc, SNR without harmonics 65.4 dB) and 64.53 dB without it (``sine``, HD3 -66.9 dBc), so ``transistor_sndr_noise`` is met.
The model on the noisy record's window reads 61.81 dB, the mean of six seeds from 58.72 to 64.08 dB, so ``model_tracks_noisy_sine`` reads 0.68 dB (the model's part was taken from the ``model`` bench's tt blocks and the record's window by the code of ``benches/track.py``).
A single seed scatters by about 2 dB either way, so the mean of six has a standard error near 0.8 dB, and the row's margin is inside it.
Without noise the model reads 63.43 and 63.67 dB from either DAC state against the transistors' 64.53 dB, with HD3 at -65.0 dBc against -66.9 dBc, so the compression is now within 2 dB of the transistors' harmonic at tt.

Run time with the noisy sine
----------------------------

The noisy sine was costed before it was added: its first 100 us took 143 s of CPU against 117.5 s for the plain sine at tt, a factor of 1.22, so about 40 CPU minutes alone and 50 on a loaded machine, and the whole record took 42.3 CPU minutes (``signoff sim`` at tt).
To pay for it, the ``dc`` bench went to reltol 2e-3, judged on a finer figure than its 256-cycle mean, whose steps are 0.0078 FS.
That figure, printed as ``mean_fine_pos`` and ``mean_fine_neg``, corrects the mean by the charge that the window leaves on the pins (source and input capacitor) and on integrator 1's plates, and scatters by 0.00003 to 0.00023 FS over 16 window starts.
The plates' share of 0.30 is fitted to the runs where the mirror's ratio predicts 0.5, and its cause is not established.
At 1e-3 and 2e-3 the fine figure moved by at most 0.00041 FS over the nominal corners and the ten tt samples, 2% of the margin, and the worst plain mean stayed at 0.0156 FS, with 0.79 of the CPU time (``signoff sim`` runs of the branch that built it, machine loaded).
The five samples at each extreme corner were not compared at both tolerances.
At 5e-3 d_cosim stopped with a time reversal in Icarus at 12.2 us, so 2e-3 is kept.
The ``agree`` bench, whose record is the ``dc`` bench's first burst, took the same tolerance.

The whole ``.ci/run`` of 00ea923 in a fresh clone (empty HOME, a read-only copy of the shared documents beside it) took 84.5 minutes of wall time and 508 CPU minutes (``/usr/bin/time`` of the whole script), with other niced runs of this project on the same 8 cores, and failed (design notes "Integrator 1 transconductor" and "Loop model against the transistors").
Its run folders give these minutes, from each folder's first to its last file, which bound the CPU time from above:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes
   * - dc (reltol 2e-3)
     - 23
     - 156.4
   * - sine (2 pF and 0.1 pF)
     - 2
     - 94.1, longest 48.3
   * - starts (with its block decks)
     - 4
     - 82.6
   * - sine_noise
     - 1
     - 47.3
   * - agree (with its block decks)
     - 3
     - 27.1
   * - integrator
     - 23
     - 25.3
   * - comparator
     - 23
     - 22.7
   * - model (with its block decks)
     - 3
     - 16.2
   * - fault of integrator 2's swapped transconductor (model bench)
     - 3
     - 15.9
   * - overload, wake, startup, int1_chopped, pdown
     - 9
     - 25.4
   * - stability, g2, the other fault, the nine block configurations
     - 33
     - under 1

The ``starts``, ``agree`` and ``model`` benches carried the model deck's two new sweeps, about 42 minutes more than in the run of d90a772, and went back with the model.
Without them the whole run is estimated at about 450 CPU minutes, over the 400 aimed at, and the longest runs are the two sines and the noisy sine at about 47 minutes each on a loaded machine.
On 4 cores such a run needs at least 113 minutes and on 2 cores at least 225, so on 2 cores it cannot fit CI's 120 minutes, and on 4 it has no margin.
The whole run was not repeated after the four tail units and the model's mechanisms were taken back.

On the machine of bc41a35 (8 cores at 2.0 GHz, about 1.7 times slower a run than the one above), ``signoff sim`` runs with up to eight beside each other took these minutes, each from its run folder's first to its last file:

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - minutes
   * - sine (2 pF)
     - tt
     - over 80
   * - sine_noise with the model on its window
     - tt
     - over 80
   * - starts (2 pF)
     - ss_cold
     - about 47
   * - dc (nominal)
     - ss_cold, ff_hot
     - 14.7, 16.6
   * - model (three corners beside each other)
     - tt, ss_cold, ff_hot
     - about 12
   * - integrator
     - tt
     - 2.4

The bench time-outs were raised to match, for the sines from 90 to 150 minutes and for ``starts`` from 30 to 75, because the noisy sine of fc0703c and two ``starts`` runs at ss_cold stopped on them.
The model decks add a .noise run and the transconductor's sweep of about a minute each to every bench that measures the blocks with noise, and the ``starts`` and ``agree`` benches skip the .noise run.

A whole ``.ci/run`` of b930be7 was started at 07:06 in a fresh clone with an empty HOME and no shared documents beside it (so signoff's lock check was not applicable there).
It had not finished when this work stopped: after 68 minutes the ``curwake`` configuration had run 15 of the 23 ``dc`` runs, ``wake``, ``pdown`` and ``int1_chopped``, the three sine runs were still in the transient, and ``starts``, ``agree``, ``integrator``, ``comparator``, ``model``, the faults and the nine block configurations had not started.
Every figure that it had made by then equals the ``signoff sim`` figure of bc41a35 (``int1_chopped`` 1.963 dB, ``wake`` 30.52 cycles and 0.34 to 0.44% of bias error, ``pdown`` 0.046 nA, ``dc`` 0 to 0.0156 FS and 16.0 to 17.5 uW at tt).
At 98 minutes the three sine runs were still in the transient, with ``integrator`` and ``comparator`` under way.
On this machine the whole run is therefore estimated at well over CI's 120 minutes, and its result is not known.

Solver tolerances
-----------------

The whole ``.ci/run`` of be46c9e did not finish within CI's 120 minutes on the 8-core machine of 2.0 GHz that this work ran on.
There a ``sine`` record takes about 93 minutes and a ``dc`` run 15 to 20 (run folders of the unfinished whole run of b930be7), and the whole run of ``curwake`` as it stood was estimated at about 1030 CPU minutes, of which the ``dc`` bench's 23 runs take about 400.

ngspice's statistics (``rusage all``) on the first 120 us of the ``sine`` bench at tt (``signoff sim``, six copies beside each other, one-off decks under build/, not committed) show 77% of the time in loading the devices, about 125 time points a clock period, most of them at the two clock edges, and 4.6 Newton iterations a point:

.. list-table::
   :header-rows: 1

   * - options beside reltol 2e-3
     - time points
     - seconds
     - time reversals reported by d_cosim
   * - none (the bench as committed)
     - 45137
     - 556
     - 0
   * - step limit 100 ns
     - 42215
     - 541
     - 135
   * - step limit 100 ns, trtol 20
     - 42215
     - 542
     - 135
   * - step limit 100 ns, method gear, trtol 20
     - 62946
     - 746
     - 52
   * - step limit 100 ns, chgtol 1e-13
     - 23992
     - 333
     - 0
   * - step limit 100 ns, chgtol 3e-13
     - 17242
     - 255
     - 0
   * - step limit 100 ns, chgtol 1e-12
     - 14857
     - 240
     - 0
   * - step limit 100 ns, chgtol 1e-13, reltol 1e-3
     - 29036
     - 388
     - 0

The charge tolerance is the lever, and its accuracy was judged on whole records at tt, against the whole run of b930be7 (``dc``: 0.503322 and -0.492394 FS fine means, 16.7258 uW) and the ``signoff sim`` record of bc41a35 (``sine``: 64.53 dB), all with the 100 ns step limit:

.. list-table::
   :header-rows: 1

   * - chgtol
     - dc fine means
     - dc power
     - sine SNDR
   * - 1e-13
     - 0.503365, -0.492546 FS
     - 16.7311 uW
     - 65.61 dB, HD3 -67.9 dBc, 72.6 minutes
   * - 3e-13
     - 0.507231, -0.492701 FS
     - 16.8265 uW
     - not finished
   * - 1e-12
     - 0.505368, -0.492697 FS
     - 16.8556 uW
     - 42.16 dB, HD2 to HD4 near -50 dBc

1e-12 wrecks the record and 3e-13 moves the fine mean by 0.004 FS, while 1e-13 keeps the ``dc`` figures within 0.00015 FS and 0.03%.
But at ss_cold and ff_hot every loosened tolerance made d_cosim report time reversals, which signoff counts as errors that void a run: with chgtol 1e-13 and no step limit, whole ``agree`` records at ss_cold and ff_hot read 6 and 45, and ``dc`` (3 and 45) and ``starts`` at ss_cold (26) read as many in the part that they ran before they were stopped; with 5e-14, 3e-14, or 1e-13 with itl4 100, ``agree`` read 1 to 3 at one extreme corner or the other in the part that it ran, while every run at tt read none.
Each reversal lies 2.5 to 3.6 ns after a rising edge of clk, where the comparator regenerates, and steps back 10 to 570 ps after Icarus has advanced, so the looser step control over the comparator's small nodes is the likely cause; the step limit of 100 ns alone gave 135 at tt for the same reason, through the larger first step after each clock edge.
The other loop benches keep their tolerances.
The ``sine`` bench alone, which CI runs at tt only, takes chgtol 1e-13 with the 100 ns step limit, exactly as in the record above: 65.61 dB against 64.53 dB, within the 3 dB that a noiseless record moves by at the level of numerical noise (design note "Integrator 1 transconductor"), no time reversal, and about 73 minutes against about 93 on the loaded machine.
``make sines`` and ``make sine-levels`` run the same deck at ss_cold and ff_hot and at other levels, where such reversals may void a record; they were not run with it.

What changed for the run time instead:

- The ``integrator`` bench takes KLU, which gave the same figures to the last digit at tt 12% sooner (162.7 against 185.3 s); 3e-13 of charge tolerance moved its gain by 0.9 dB there and is not used.
- The ``comparator`` bench keeps its 0.5 ns step limit: 2 ns changed the decision at its 10 nA step and the delay by 0.7 ns.
- The ``dc`` bench's bursts end 7 cycles after their 256 valid ones instead of about 25, because valid rises 30.5 cycles after en at power-up without waiting for a change of bit, which brings each run from 252 to 237 us.
- The noisy sine (``transistor_sndr_noise``, ``model_tracks_noisy_sine``), the ``starts`` bench at each corner (``clean_starts``) and the low end of the source range (``transistor_sndr_low_source``, ``clean_starts_low_source``) moved to ``benches/curwake_records.toml``, which ``make records`` runs outside CI, because together they take about 330 CPU minutes and the noisy sine alone as long as the plain one.
  Their figures on the design as drawn are those of the ``signoff sim`` runs of bc41a35 in the design notes above, and ``clean_starts`` stays listed as missed.
- The nine block configurations run beside the whole macro's run instead of after it.
- The block decks that the ``model`` and ``agree`` benches run after their own transient (transconductor, integrator, g2, comparator, and for ``agree`` the model deck) run beside each other, each a single-threaded ngspice run, so such a run takes its longest deck's time (the integrator's, about 3 minutes) instead of their sum (about 9); signoff runs the planted faults after every row's runs, and the fault on integrator 2's transconductor runs the ``model`` bench at each corner.

``ci_cpu_minutes`` stays listed as missed, with the whole run below.

The whole ``.ci/run`` of d122a40 in a fresh clone with an empty HOME passed (``curwake`` SIGNOFF OPEN on ``injected_noise_density`` alone) in 113.6 minutes of wall time and 786 CPU minutes (``/usr/bin/time`` of the script), on this 8-core machine with nothing else running.
Its run folders give these minutes, from each folder's deck to its last file, with eight runs beside each other, which slows each run to about twice its time alone (a ``dc`` run at tt took 10.5 minutes alone and 22.0 here):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes
     - started, minutes after the script
   * - dc
     - 23
     - 440.2, 18 to 22 each
     - 1.5 to 64
   * - sine (chgtol 1e-13, tt)
     - 1
     - 82.4
     - 1.5
   * - integrator
     - 23
     - 60.5
     - 65 to 81
   * - comparator
     - 23
     - 47.2
     - 64 to 77
   * - agree (block decks side by side)
     - 3
     - 44.6, 14.4 to 15.3 each
     - 81.6 to 83.9
   * - wake, startup, pdown
     - 7
     - 44.6
     - 1.5 and 78.6
   * - overload
     - 1
     - 15.0
     - 92.6
   * - model (block decks side by side)
     - 3
     - 14.2
     - 79.4
   * - int1_chopped
     - 1
     - 12.4
     - 1.5
   * - flow, stability, g2, seqbench
     - 6
     - 4.2
     - 78 to 93

The rows' runs ended at 108.7 minutes with ``overload``, which starts last because its row stood last, and the faults and the summary took the remaining 5 minutes.
The next commit moved ``overload_detect``, ``overload_recovery`` and ``injected_noise_density`` into ``benches/curwake_records.toml`` and ``make records``, which takes about 27 CPU minutes and the last run off the whole run, so that the rows' runs should end with ``agree`` near 99 minutes and the whole script near 105; that commit was not run whole.

``signoff sim`` runs of ``benches/curwake_records.toml`` on cc19b24, as ``make records`` runs them, read on the starts bench with 2 pF no stuck burst at tt, three at ss_cold (+0.9 and -0.9 FS from power-up 38 and 36 equal bits against 28, -0.7 FS after a trip 9 against 8) and two at ff_hot (+0.9 FS from power-up 31 against 30, -0.7 FS after a trip 9 against 8), so ``clean_starts`` misses at ff_hot as well, by a bit each; the overload bench read 69 cycles and 0.0078 FS and ``injected_noise_density`` 1.963 dB at tt, as in the whole run of d122a40.
The noisy sine and the 0.1 pF rows were not run on this commit.
