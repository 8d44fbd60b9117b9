# Curwake datasheet

Curwake is a second-order continuous-time delta-sigma modulator for biopotential front ends.
It takes a differential input current of ±1 uA full scale in a 20 kHz band and delivers a 1-bit stream at 2.56 MHz (OSR 64).
The analog part runs from a single 0.9 to 1.1 V supply in SKY130 on low-threshold devices, and a sequencer on the 1.6 to 1.95 V logic supply powers it up, releases it and flags the stream as valid.
The macro draws about 16 uW at 1.0 V while converting and under 0.1 nA from VDDA in power-down.
The VDDL pin leaks more in power-down, most at the fast hot corner, through the low-threshold logic of integrator 1's chopper phase generator, and that leakage is not in the 0.1 nA figure.

## Block diagram

```
  iref ─►[sw]─► bias ── vbn, vcn ───────────┬────────────────┬───────────────┐
  VDDA ─[header]─► vdd_sw (all analog)      ▼                ▼               ▼
  inp ──►┐                        ┌──────────────────┐  ┌─────────────┐  ┌────────────┐ d ┌────────┐ q,qb
  inn ──►┤ chopper ─► bulk-driven │ integrator 1     │  │ integrator 2│  │ comparator │──►│ retime │──┬─► level shift ─► bit
  DAC1 ─►┘   mirrors ─► chopper ─►│ C1, gm1, CMFB    ├─►│ C2, gm2,CMFB├─►│ TIA, latch │   └────────┘  │
   ▲                              └──────────────────┘  └─────────────┘  └────────────┘◄── DAC0 ◄────┤
   └─────────────────────────────────────────── DAC2 into integrator 2 ◄─────────────────────────────┘
  clk, en, rst_n, bit ─► sequencer (VDDL) ─► pd, rst_int, clk_cmp, chop, valid
```

The loop is a CIFB structure with NRZ current DACs, both NTF zeros at DC and an out-of-band gain of 1.5.
The comparator decides at the rising edge of clk_cmp and the retiming flip-flop updates the DACs at the falling edge, so the excess loop delay is half a period, and a direct path (DAC0 into the comparator input) compensates it.
The coefficients are k1 = 0.229, k2 = 0.781 and k0 = 0.362 (`model/synthesis.py`).
Integrator 1 takes the input on the n-wells of bulk-driven PMOS mirrors, which keeps the input pins within about 0.3 V of the analog supply.
Its input mirrors sit between an input chopper and an output chopper that toggle at every DAC update, so their offset and flicker noise leave the band.

## Ports and supplies

| port | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog | differential input current, full scale i(inp) - i(inn) = ±1 uA; source impedance at least 100 MOhm with 0.1 to 2 pF per pin |
| iref | in | analog | 1 uA reference from a cascoded source of at least 1 GOhm; the pin sits at 0.51 V at tt and 0.54 V at ss_cold and is opened in power-down; the SNDR figures include no noise of the reference: the model's noise is integrator 1's alone, and the benches' cascoded pfet_01v8 source is noiseless in their transients |
| clk | in | VDDL | 2.56 MHz conversion clock, 50% duty cycle |
| en | in | VDDL | enable, asynchronous |
| rst_n | in | VDDL | power-on reset, active low |
| bit | out | VDDL | modulator output, one bit per clock, high for +FS feedback |
| valid | out | VDDL | high while bit is trustworthy |
| VDDA | supply | | 0.9 to 1.1 V analog supply |
| VDDL | supply | | 1.6 to 1.95 V logic supply |
| VSS | supply | | common ground |

Full scale is defined by the delivered reference current, so a gain error of the reference source is not an error of the macro.

## Integration

The conversion clock must run whenever en is high.
bit changes after the falling edge of clk and is read at the rising edge.
rst_n must be held low until VDDA is within 0.9 to 1.1 V, as a power-on reset does, because the sequencer powers the macro up as soon as rst_n and en are both high.
Dropping en powers the macro down at once, with or without a clock, and valid falls with it.
Samples are trustworthy only while valid is high, and a reader should discard the stream while valid is low.

An input beyond full scale saturates integrator 1, and the loop would then sit at one level for tens of cycles after the input returns.
The sequencer watches bit, and 64 equal bits in a row drop valid and reset both integrators for the release count, and valid returns 30 cycles after it fell, also while the input still holds the loop saturated, so a lasting overload shows as valid windows between trips.
In an ideal loop with this NTF the longest run of equal bits is 42 at 0.95 FS, 61 at 0.96 FS and 86 at 0.97 FS, so the detector's onset lies between 0.96 and 0.97 FS of DC input, and it never fires below 0.95 FS (the loop model gives at most 35 bits below 0.95 FS at tt).

## Modes and wake-up

Counts are clock cycles after en is seen high by the two-stage synchroniser.

| step | cycle | action |
|---|---|---|
| power-down | en or rst_n low | header off, vdd_sw discharged, iref path open, integrators in reset, input wells held at vdd_sw, clk_cmp low, valid low |
| power up | 0 | pd falls, and vdd_sw rises over 0.3 to 0.9 us through the slow header gate |
| priming | 22 | clk_cmp starts while the integrators are still held, so the retiming flip-flop holds a fresh decision at release |
| release | 24 | rst_int falls, the wells are released and chop toggles at every falling edge of clk |
| valid | 29 | valid rises at the falling edge of clk, 5.5 cycles after release |
| overload | any | 64 equal bits drop valid and reset the integrators for 24 cycles, and valid returns 30 cycles after it fell, also while the input still holds the loop saturated |
| disable | any | en low forces power-down at once |

Enable to valid is 30.5 cycles, with the synchroniser and the edge of en inside a cycle, at every corner (`wake` bench of the whole run of d90a772, extracted blocks, estimated top-level wiring).
The loop starts cleanly from power-up and from an overload at every DC input within ±0.9 FS: valid rises at the fixed count, the overload detector stays quiet, and no run of equal bits in the first 64 valid cycles is longer than the loop model allows (`starts` bench of the whole run of d90a772 at every corner, extracted blocks, estimated top-level wiring, with the retiming flip-flop and the comparator's output forced each way before release).

![wake-up](wakeup.png)

## Characteristics

The table lists every row of the specification and the project's own rows (own), with the least, the typical (tt, nominal devices) and the greatest figure over the corners and mismatch samples that the row names.
Corners are tt (1.0 V, 27 C, VDDL 1.8 V), ss_cold (0.9 V, 0 C, high R and C, VDDL 1.6 V) and ff_hot (1.1 V, 70 C, low R and C, VDDL 1.95 V), and the mismatch rows use fixed-seed samples at tt, or at the corners that a row names.
Every block is extracted in every bench that holds it, and the top level's wiring is estimated from the floorplan (`layout/floorplan.py`), so a loop figure is one of extracted blocks with estimated top-level wiring, which signoff calls a schematic figure because the top level is not drawn.
The model rows (`sndr`, `sndr_stretch`) are estimates, because their noise comes from `.noise` at the blocks' operating point with the chopper at rest.
The margin is the distance of the worst figure from the limit, in the row's unit.

<!-- rows: generated by doc/datasheet.py, do not edit by hand -->
| row | min | typ | max | unit | limit | margin | bench | corners | kind |
|---|---|---|---|---|---|---|---|---|---|
| `transistor_sndr` | 65.61 | 65.61 | 65.61 | dB | at least 60 | 5.609 | sine | tt | extracted blocks, estimated top-level wiring |
| `wake_cycles` | 30.52 | 30.52 | 30.52 | cycles | at most 64 | 33.48 | wake | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `wake_cycles_stretch` (stretch) | 30.52 | 30.52 | 30.52 | cycles | at most 32 | 1.475 | wake | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `wake_bias` | 0.3411 | 0.4019 | 0.4354 | % | at most 2 | 1.565 | wake | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `powerdown_current` | 0.04616 |  | 0.04616 | nA | at most 100 | 99.95 | pdown | ff_hot | extracted blocks, estimated top-level wiring |
| `active_power` | 16.73 | 16.73 | 16.73 | uW | at most 75 | 58.27 | dc | tt | extracted blocks, estimated top-level wiring |
| `stream_mean_pos` | 0 |  | 0.007812 | FS | at most 0.03 | 0.02219 | dc | tt sample 1, tt sample 10, tt sample 2, tt sample 3, tt sample 4, tt sample 5, tt sample 6, tt sample 7, tt sample 8, tt sample 9, 10 samples | extracted blocks, estimated top-level wiring |
| `stream_mean_neg` | 0 |  | 0.01562 | FS | at most 0.03 | 0.01437 | dc | tt sample 1, tt sample 10, tt sample 2, tt sample 3, tt sample 4, tt sample 5, tt sample 6, tt sample 7, tt sample 8, tt sample 9, 10 samples | extracted blocks, estimated top-level wiring |
| `stream_mean_pos_corners` | 0 | 0.007812 | 0.007812 | FS | at most 0.03 | 0.02219 | dc | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `stream_mean_neg_corners` | 0.007812 | 0.007812 | 0.007812 | FS | at most 0.03 | 0.02219 | dc | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `stream_mean_pos_extremes` | 0 |  | 0.007812 | FS | at most 0.03 | 0.02219 | dc | ff_hot sample 1, ff_hot sample 2, ff_hot sample 3, ff_hot sample 4, ff_hot sample 5, ss_cold sample 1, ss_cold sample 2, ss_cold sample 3, ss_cold sample 4, ss_cold sample 5, 10 samples | extracted blocks, estimated top-level wiring |
| `stream_mean_neg_extremes` | 0 |  | 0.007812 | FS | at most 0.03 | 0.02219 | dc | ff_hot sample 1, ff_hot sample 2, ff_hot sample 3, ff_hot sample 4, ff_hot sample 5, ss_cold sample 1, ss_cold sample 2, ss_cold sample 3, ss_cold sample 4, ss_cold sample 5, 10 samples | extracted blocks, estimated top-level wiring |
| `comparator_delay` | 7.572 | 9.105 | 13.51 | ns | at most 20 | 6.485 | comparator | tt, ss_cold, ff_hot | configured |
| `integrator_gain` | 39.11 |  | 58.83 | dB | at least 30 | 9.112 | integrator | tt sample 1, tt sample 10, tt sample 2, tt sample 3, tt sample 4, tt sample 5, tt sample 6, tt sample 7, tt sample 8, tt sample 9, 10 samples | configured |
| `integrator_gain_worst_mismatch` | 34.45 |  | 38.86 | dB | at least 30 | 4.453 | integrator | ss_cold sample 1, ss_cold sample 10, ss_cold sample 2, ss_cold sample 3, ss_cold sample 4, ss_cold sample 5, ss_cold sample 6, ss_cold sample 7, ss_cold sample 8, ss_cold sample 9, 10 samples | configured |
| `integrator_gain_corners` | 37.34 | 44.05 | 44.05 | dB | at least 30 | 7.339 | integrator | tt, ss_cold, ff_hot | configured |
| `cmfb_margin_int1` | 51.66 | 52.24 | 59.15 | deg | at least 45 | 6.661 | stability | tt, ss_cold, ff_hot | configured |
| `cmfb_margin_int2` | 60 | 64.4 | 68.61 | deg | at least 45 | 15 | stability | tt, ss_cold, ff_hot | configured |
| `bias_startup` | 0.1175 | 0.1175 | 0.5676 | % | at most 2 | 1.432 | startup | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `sndr` | 60.74 | 61.43 | 61.43 | dB | at least 60 | 0.74 | model | tt, ss_cold, ff_hot | model |
| `sndr_stretch` (stretch) | 60.74 | 61.43 | 61.43 | dB | at least 66 | **-5.26, missed** | model | tt, ss_cold, ff_hot | model |
| `model_agreement` | 0.007812 | 0.007812 | 0.01562 | FS | at most 0.02 | 0.004375 | agree | tt, ss_cold, ff_hot | model and transistors |
| `sequencer_bench` | 0 | 0 | 0 |  | at most 0 | 0 | seqbench | tt | configured |
| `sequencer_reset` | 0 | 0 | 0 |  | at most 0 | 0 | seqbench | tt | configured |
| `flow_setup_slow` | 8.085 | 8.085 | 8.085 | ns | at least 0 | 8.085 | flow | tt | configured |
| `flow_hold_slow` | 0.636 | 0.636 | 0.636 | ns | at least 0 | 0.636 | flow | tt | configured |
| `flow_setup_fast` | 9.26 | 9.26 | 9.26 | ns | at least 0 | 9.26 | flow | tt | configured |
| `flow_hold_fast` | 0.159 | 0.159 | 0.159 | ns | at least 0 | 0.159 | flow | tt | configured |
| `flow_routing` | 0 | 0 | 0 |  | at most 0 | 0 | flow | tt | configured |
| `comparator_offset_mean` (own) | -8.621 |  | -8.521 | nA | at least -20 and at most 20 | 11.38 | comparator | ss_cold, mean of 10 samples, tt, mean of 10 samples, 2 samples | configured |
| `comparator_offset_sigma` (own) | 41.13 |  | 45.41 | nA | at most 100 | 54.59 | comparator | ss_cold, sigma of 10 samples, tt, sigma of 10 samples, 2 samples | configured |
| `comparator_delay_offset` (own) | 8.836 |  | 14.26 | ns | at most 20 | 5.745 | comparator | ss_cold sample 1, ss_cold sample 10, ss_cold sample 2, ss_cold sample 3, ss_cold sample 4, ss_cold sample 5, ss_cold sample 6, ss_cold sample 7, ss_cold sample 8, ss_cold sample 9, tt sample 1, tt sample 10, tt sample 2, tt sample 3, tt sample 4, tt sample 5, tt sample 6, tt sample 7, tt sample 8, tt sample 9, 20 samples | configured |
| `powerdown_clock_stopped` (own) | 0.04604 |  | 0.04604 | nA | at most 100 | 99.95 | pdown | ff_hot | extracted blocks, estimated top-level wiring |
| `header_drop` (own) | 0.5867 | 1.152 | 5.694 | mV | at most 30 | 24.31 | wake | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `well_forward_run` (own) | 265.1 | 281.8 | 314.1 | mV | at most 350 | 35.87 | wake | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `well_forward_wake` (own) | 265.1 | 281.8 | 314.1 | mV | at most 350 | 35.87 | wake | tt, ss_cold, ff_hot | extracted blocks, estimated top-level wiring |
| `integrator2_scale` (own) | 1.031 | 1.031 | 1.031 |  | at least 0.95 and at most 1.05 | 0.01856 | g2 | tt | configured |
| `curwake_bias`: `copy_error` (own) | 0.1158 | 0.1158 | 0.5188 | % | at most 2 | 1.481 | bias_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_comparator`: `cell_delay` (own) | 7.274 | 8.766 | 12.79 | ns | at most 20 | 7.21 | comparator_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_dac_cell`: `unit_current` (own) | 0.9984 | 0.9984 | 1.007 |  | at least 0.98 and at most 1.02 | 0.01265 | dac_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_header`: `vdd_sw_rise` (own) | 370 | 548.3 | 1240 | ns | at least 100 and at most 2000 | 270 | header_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_input_cap`: `pin_to_pin` (own) | 0.9672 | 1.093 | 1.227 | pF | at least 0.95 | 0.01716 | input_cap_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_input_cap`: `pin_imbalance` (own) | 0.4637 | 0.4637 | 0.4637 | fF | at most 2 | 1.536 | input_cap_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_integrator1`: `well_forward_bias` (own) | 278.8 | 296.4 | 315.9 | mV | at most 300 | **-15.89, missed** | int1_op | tt, ss_cold, ff_hot | extracted |
| `curwake_integrator2`: `cell_scale` (own) | 0.9858 | 1.033 | 1.033 |  | at least 0.95 and at most 1.05 | 0.01665 | int2_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_levelshift`: `cell_delay` (own) | 3.559 | 4.674 | 6.835 | ns | at most 50 | 43.16 | levelshift_cell | tt, ss_cold, ff_hot | extracted |
| `curwake_retime`: `cell_delay` (own) | 1.462 | 2.216 | 4.357 | ns | at most 10 | 5.643 | retime_cell | tt, ss_cold, ff_hot | extracted |

Every figure in this table comes from the whole run of d122a40 (2026-12-25, fresh clone, empty HOME).
<!-- end of rows -->

## Curves

![transistor spectrum](spectrum.png)

![transistor bitstream](bitstream.png)

The transistor spectrum and bitstream are drawn by `doc/plots.py` from the `sine` record at tt (2 pF per pin) of the whole run of d90a772, and the wake-up waveform from its `wake` record at tt.

![model SNDR against amplitude](model_sndr_amplitude.png)

![model SNDR against input frequency](model_sndr_frequency.png)

![model stream mean error against DC input](model_stream_mean.png)

![model longest run of equal bits against DC input](model_longest_run.png)

The model curves are drawn by `model/records.py` (`make model-records`) from the block figures of the `model` bench at each corner, and their noise is an estimate.

## Layout

![floorplan](floorplan.png)

![integrator 1](layout_integrator1.png)

![integrator 2](layout_integrator2.png)

![DAC cell](layout_dac_cell.png)

![comparator](layout_comparator.png)

![retiming flip-flop](layout_retime.png)

![level shifter](layout_levelshift.png)

![bias generator](layout_bias.png)

![header](layout_header.png)

![input capacitor](layout_input_cap.png)

| block | size (um) |
|---|---|
| integrator 1 with DAC1 | 110.6 x 208.6 |
| integrator 2 | 48.0 x 113.8 |
| DAC cell (DAC2 and DAC0) | 47.2 x 26.6 |
| comparator | 98.3 x 60.6 |
| retiming flip-flop | 61.4 x 20.7 |
| level shifter | 21.7 x 13.3 |
| bias generator | 89.9 x 50.4 |
| header | 66.2 x 54.1 |
| input capacitor | 34.4 x 25.6 |

Every block is drawn by a klayout.db script in `layout/`, is clean in Magic and KLayout DRC and netgen LVS, and is extracted with Magic into every bench that holds it.
The floorplan places them in about 395 um by 211 um, and the top level's wire loads come from its distances; no top-level route is drawn.

## Not simulated

- The top level is not drawn, so its wiring is an estimate from the floorplan, with ground capacitance on met3 and the couplings of pairs and of switching lines within 20 um.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the noise in the model comes from `.noise` with the chopper at rest, and only the noisy sine bench, which `make records` runs outside CI, carries integrator 1's noise into a transistor record, from seeded sources sized by `.noise`.
- The transistor spectrum is simulated at tt only in CI; `make sines` runs it once at ss_cold and ff_hot, and its last record (62.0 and 63.0 dB) is of 7e90132, before most blocks were drawn, and was not run again.
- The overload bench runs at tt in `make records`, outside CI (69 cycles to the fall of valid and 0.0078 FS after recovery in the whole run of d122a40), and `make overload` runs it once at ss_cold and ff_hot, whose last record is also of 7e90132.
- Mismatch is simulated on 10 samples at tt, and for the dc, integrator and comparator rows also on 5 or 10 samples at an extreme corner; the loop's SNDR is not simulated with mismatch.
- The sequencer's flow times both Liberty corners on one nominal RC extraction.
