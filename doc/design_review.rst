Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only.
Each finding is listed with the run or test that covers it in this project.
A finding whose cover is not built yet says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - Loss cancellation by cross-coupled devices in integrator 1 leaves a residual of a few percent of gm in either sign, so samples miss 30 dB or latch, and a gain in dB hides the sign.
     - fatal
     - Integrator 1 integrates on cascoded high-impedance nodes and has no positive feedback. Its gain is gm of the transconductor times the node resistance.
     - ``integrator`` bench: signed DC gain and hysteresis from DC sweeps both ways, with every load of the nodes, on 10 mismatch samples (``integrator_gain`` row).
   * - DR2
     - A trim of the input offset had too little range and did not hold over temperature.
     - fatal
     - No trim. The input mirrors of integrator 1 are chopped, and every DC source of integrator 1 sits ahead of the output chopper.
     - ``dc`` bench at every corner and 10 samples (``stream_mean_pos``, ``stream_mean_neg``).
   * - DR3
     - A 10 MOhm reference source lost 4 to 6% of iref at the pin and moved the stream mean to 0.52.
     - fatal
     - The reference is a cascoded source of at least 1 GOhm, a kit pfet_01v8 cascode in every bench. The pin stays under 0.6 V. DAC cells are biased straight from the iref diode.
     - ``dc`` bench (stream mean rows). ``startup`` bench prints the pin voltage.
   * - DR4
     - The SR latch drove the DACs, so each DAC edge moved with the comparator's resolution time.
     - serious
     - The decision is retimed at the falling edge of clk_cmp. The Ts/2 loop delay enters the synthesis through the direct path k0 (DAC0).
     - ``sine`` bench (``transistor_sndr``), synthesis tests of both known answers, ``comparator`` bench at 10 nA, 0.1 uA and 1 uA, and the drawn flip-flop's own ``cell_delay`` row (``retime_cell`` deck, ``signoff/curwake_retime.toml``).
   * - DR5
     - In power-down the reference kept flowing into the bias clamps, and an open pin with an ideal source rose far above the supply.
     - serious
     - The bias opens the iref path while pd is high. The bench reference has real compliance, and its current counts in the supply.
     - ``pdown`` bench (``powerdown_current``).
   * - DR6
     - Input wells parked at VSS see 0.6 to 0.87 V of source-to-well forward bias as vdd_sw rises.
     - serious
     - The input wells are held at vdd_sw while rst_int is high, which covers power-down and the reset after it.
     - ``wake`` bench prints the peak well forward bias (``well_forward_mv``) at every corner.
   * - DR7
     - After an input beyond full scale the loop sits at +1 for 25 to 47 cycles while valid stays high.
     - serious
     - The sequencer drops valid after 64 equal bits, pulses rst_int and raises valid after the release count.
     - ``seqbench`` checks the trip at 64 equal bits and none at 63, both polarities, a run broken at 63, a held overload and the recovery against a reference model of the wake-up table, and the planted fault ``seq_overload_one_short`` must fail it. The ``overload`` loop bench (1.5 FS for 200 cycles, then 0.5 FS) holds the own rows ``overload_detect`` and ``overload_recovery`` at tt, and ``make overload`` runs it at ss_cold and ff_hot. After its settling decisions valid waits for bit to change, so a saturated loop is not flagged valid (design note "Overload recovery").
   * - DR8
     - The noise budget carried too little quantization and flicker noise.
     - serious
     - Chopping removes the input mirrors' flicker noise, and the budget carries 0.18 nA of quantization noise.
     - ``model`` bench at every corner (``sndr``, with the noise of integrator 1 and DAC1 from ``.noise`` as an estimate), ``make model-records``.
   * - DR9
     - A 2048-cycle sine at -6 dBFS leaves too little margin against 60 dB.
     - serious
     - The sine bench runs 4096 cycles at -3 dBFS.
     - ``sine`` bench (``transistor_sndr``).
   * - DR10
     - At 0.35 V of forward bias and 70 C the well junctions load the input nodes with about 2.8 nA each.
     - serious
     - A replica gate bias holds the forward bias near 0.2 V, and every device carries junction areas.
     - ``wake`` bench (``well_forward_mv``) and ``integrator`` bench at ff_hot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R2.1
     - Chopping at fs/16 samples the DAC waveform into the band at each chopper edge, because the mirror wells recharge by 2(u - v) tau. With tau at 2% of a period this limits SNDR to about 50 dB.
     - serious
     - The chopper toggles at every DAC update (fs/2), so each DAC period has exactly one edge at a fixed phase. The lost charge is then a fixed fraction of u - v, a small gain error on input and feedback alike.
     - ``sine`` bench (``transistor_sndr``) runs with this chopper. A one-off schematic ``sine`` run at tt with the chopper at fs/16 (CHOP_HALF = 8) read 47.4 dB against 65.1 dB at fs/2 on the same stimulus, so the case held. The edge error is not in the model yet (``sndr`` row pending).
   * - R2.2
     - The ports did not say whether full scale is the current at each pin or the difference, which differ by a factor of two for a floating source.
     - serious
     - Full scale is the differential current i(inp) - i(inn) = ±1 uA, so a floating source delivers ±0.5 uA at each pin at full scale. DAC1 steers 1 uA.
     - Ports table of the README. Every loop bench drives a floating source of half the differential current.
   * - R2.3
     - Written as y = x2 + g2 k0 v, the direct path is positive feedback and the linear loop has poles at abs(z) = 1.01.
     - serious
     - y = x2 - g2 k0 v. DAC0 has the polarity of DAC2 (both sink from the positive node when q is high).
     - ``tests/test_synthesis.py``: the known answers, and a flipped DAC0 sign that leaves the loop unstable. Netlist ``curwake``.
   * - R2.4
     - A start-up bench that compares the bias with itself 40 us later passes a bias that never started.
     - serious
     - The start-up bench compares each replica current with its intended ratio to the measured iref, and a dead reference reads 100%.
     - ``startup`` bench (``bias_startup``).
   * - R2.5
     - Valid fell and pd rose only at a clock edge, so a user who stops clk with en leaves the macro powered.
     - serious
     - en low forces pd high, valid low and every state to power-down asynchronously. The synchroniser is used for power-up only.
     - ``seqbench`` (disable with the clock stopped), ``pdown`` bench (clock stopped as en falls).

Third review
------------

The third review read the first build (netlists, benches and the logs of its whole run) and ran a few of its benches again at other corners and input frequencies.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R3.1
     - The integrator bench parked the chopper. Running at fs/2, the output chopper swaps the capacitance of yp and yn onto the other plate of C1 at every edge, about 0.2 to 0.26% of the state per cycle, so the gain in operation is near 30 dB at tt and lower at ss_cold. The complementary output chopper also shorted zp to zn through yp and yn at each edge.
     - serious
     - The common-mode sense gates moved onto the plates (zp, zn), the output chopper switches are minimum size and driven by break-before-make phases, and grounded plate capacitors set the common-mode loop's pole. The gain is now measured in operation, with the chopper toggling and DAC1 switching, as the signed ratio of output to net input current between two levels held by a slow bench servo.
     - ``integrator`` bench on the extracted block (``integrator_gain`` on 10 samples, ``integrator_gain_corners``), ``tests/test_gain.py`` (known gains, inverted sign, either order of levels, unsettled and garbled records). On the schematic without wire loads two samples read a negative gain (design note "Integrator 1, gain in operation").
   * - R3.2
     - The input wells reached 0.39 V (tt) and 0.50 V (ff_hot) of source-to-well forward bias at the pd edge, as vdd_sw stepped up through the header while the well hold dragged the 2 pF pins. The wake bench started from a powered macro.
     - serious
     - The header gate falls slowly through a long-channel stack into a MIM capacitor, so vdd_sw rises over 0.3 to 0.9 us, and a small switch discharges vdd_sw in power-down. The wake bench ramps VDDA from 0 with rst_n low, so every wake-up starts from a discharged macro. The forward-bias limit of 350 mV comes from the junction and vertical pnp currents at ff_hot (design note "Input well forward bias").
     - ``wake`` bench, own rows ``well_forward_wake`` and ``well_forward_run`` at every corner, ``junction`` bench (make target).
   * - R3.3
     - The start-up bench forced vdd_sw from its own ramp, without the header or the sequencer.
     - serious
     - VDDA ramps through the header with the sequencer co-simulated and rst_n held low until VDDA is in range. The header's drop is a row of its own.
     - ``startup`` bench (``bias_startup``), own row ``header_drop`` from the ``wake`` bench at every corner.
   * - R3.4
     - The stability bench opened both common-mode loops at a saturated point, with one sense device nearly off.
     - serious
     - DC-only servos null both integrators' differential state. The bench checks that both sense gates of each loop sit together and above 0.35 V, opens one loop at a time and measures both chopper states. At the nulled point integrator 1's loop had only 30 to 34 deg, which the grounded plate capacitors of R3.1 raised.
     - ``stability`` bench (``cmfb_margin_int1``, ``cmfb_margin_int2``), planted fault ``int2_cmfb_wrong_side``.
   * - R3.5
     - The transistor spectrum lost about five of its nine decibels of margin at ss_cold and ff_hot.
     - serious
     - The extracted loss came from the chopper phase lines' coupling into the plates, the cascode bias and the correction mirror, shown by runs with groups of extracted capacitors removed. The layout now keeps the phase lines from every signal trunk and track, and the extracted loop reads about 63 dB at tt (design note "Transistor spectrum"). The schematic's own 4 dB below the first build is not explained.
     - ``make sines`` (recorded in the README), ``sine`` bench at tt (``transistor_sndr``).
   * - R3.6
     - The comparator bench was fed by bench current sources with 100 MOhm and 0.2 pF instead of integrator 2's output.
     - moderate
     - The comparator's inputs carry integrator 2 (held in reset, so its transconductor splits its tail evenly) and a parked DAC0 as their real source impedance, and the bench's current steps ride on them.
     - ``comparator`` bench (``comparator_delay``).
   * - R3.7
     - Integrator 2 came out at g2 of about 1.2, so the direct path through DAC0 was about 20% weaker than the synthesis asks.
     - moderate
     - The floating part of C2 grew from 8 by 8 um to 9 by 9 um.
     - ``g2`` bench, own row ``integrator2_scale`` at tt.
   * - R3.8
     - The bias generator's vbp branch drew 1 uA that no block used, benches/dac.sp ran nowhere, and two netlists included their wire files by another path.
     - minor
     - The vbp branch is removed and its port held at vdd_sw, the DAC bench is a make target, and every netlist includes by the project-root path.
     - ``make dac``, ``tests/test_netlists.py``.
   * - R3.9
     - wrdata prints ten significant digits, so near 1 ms two solver points print as one time and the stream reader refused a valid record.
     - serious
     - Points that share a printed time are read as one point, and only a time that goes back is refused.
     - ``tests/test_stream.py``, with a case cut from a sine record that has four equal print times (``tests/cases/sine_equal_times.txt``).
