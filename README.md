# Curwake

Curwake is a current-mode, second-order, continuous-time delta-sigma modulator for a wearable biopotential chip.
It converts a differential input current of ±1 uA full scale in a 20 kHz band into a 1-bit stream at 2.56 MHz (OSR 64).
The analog part runs from 0.9 to 1.1 V in SKY130 on low-threshold devices, and its integrators take the input on the n-wells of bulk-driven PMOS current mirrors, which keeps the input nodes within about 0.3 V of the supply.
A SystemVerilog sequencer on the 1.6 to 1.95 V logic supply powers the macro up, holds and releases the integrators, runs the chopper and the comparator clock, and raises valid.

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

The loop is a CIFB structure with NRZ current DACs and a noise transfer function with both zeros at DC and an out-of-band gain of 1.5.
The comparator decides at the rising edge of clk_cmp and the retiming flip-flop updates the DACs at the falling edge, so the excess loop delay is exactly half a period.
For that delay the synthesis in `model/synthesis.py` gives k1 = 0.229, k2 = 0.781 and k0 = 0.362, which set the integrating capacitors through k/Ts = gm/C and the DAC units (DAC1 three units of FS/3 inside integrator 1, DAC2 and DAC0 one unit each).

Integrator 1 integrates on cascoded high-impedance nodes and gets its DC gain from the output transconductor's gm times the node resistance, with no positive feedback.
Its input mirrors and every DC source sit between an input and an output chopper that toggle at every DAC update.
The output chopper takes break-before-make phases, its switched nodes are kept to a few femtofarads in the layout, and the common-mode sense sits on the capacitor plates, because whatever charge the switched nodes carry across the plates at each edge acts as a leak.

## Results

The whole `signoff run` of commit 4b4e263 (2026-12-23) in a fresh clone, the run that CI makes, signs off `curwake`, `curwake_comparator` and `curwake_retime` (SIGNOFF PASS), and `curwake_integrator1` is SIGNOFF OPEN on its own `int1_op` row alone (316 mV at ff_hot against 300 mV, in `signoff/pending`).
Integrator 1, the comparator and the retiming flip-flop are extracted in every bench that holds them, and the other blocks are schematics with estimated wire loads.
doc/datasheet.md lists every row with its least, typical and greatest figure, its margin and its bench, drawn by `doc/datasheet.py` from that run.
The transistor spectrum reads 63.8 dB at tt, and the model estimates 61.7 to 62.2 dB over the corners, so the 66 dB stretch goal is missed.
A 1 pF capacitor between the input pins (`curwake_input_cap`), added after that run, keeps the spectrum nearly independent of the source's capacitance: `signoff sim` runs of the sine bench at tt read 65.4 dB with 2 pF per pin and 64.7 dB with 0.1 pF (`transistor_sndr_low_source`), against 46.5 dB with 0.1 pF and no capacitor (design notes, "Source capacitance").
`comparator_delay` reads 19.85 ns at ss_cold against 20 ns, because the drawn flip-flop puts about 5 fF of wiring on d.

### Extreme corners and crossings

The sine bench is a row at tt only, and `make sines` runs it once at the extreme corners.
On commit 7e90132 (`make sines`, extracted integrator 1 and comparator, flip-flop not yet drawn) it read 62.0 dB at ss_cold and 63.0 dB at ff_hot, and `make overload` read 67 and 69 cycles to the fall of valid and 0.016 and 0.008 FS after recovery at ss_cold and ff_hot.
Each block's shortest bench at the crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors, the skewed processes at the level shifter's worst) met every row, and doc/crossings.rst gives the figures.

![bitstream](doc/bitstream.png)

![spectrum](doc/spectrum.png)

Both plots are drawn by `doc/plots.py` from the `sine` record at tt of the whole run of 4b4e263 (integrator 1, comparator and retiming flip-flop extracted, 63.8 dB).

## Loop model

`model/loop.py` integrates the normalized loop of `model/synthesis.py` in continuous time with the blocks as built.
Each clock period is taken in eight sub-steps with the exact transition matrix of the linear loop, so only the input and the noise are held over a sub-step.
The comparator decides at the rising clock edge and the DACs follow Ts/2 plus the retiming delay later, when the input chopper also swaps the pins between the mirror's wells.
The wells hold a share of the input node's capacitance, and the input node keeps 1 - 2 x share of its differential state at each edge.
With ideal blocks the model gives exactly the bit stream of the synthesis' own loop.
The input node is linear in the model, so the model leaves out the third harmonic that the wells' charge sharing causes with a small source capacitance (design notes, "Source capacitance").

The block figures come from simulations at the same corner, which the `model` and `agree` benches run in their own run folder on the cells that signoff configured (integrator 1 extracted).

| model figure | block simulation |
|---|---|
| DAC1, DAC2 and DAC0 against the delivered reference | operating points of `benches/model.sp` at both DAC states, DAC1 from the servo that holds integrator 1 |
| k1 = 3 k2 2 pi f_u Ts, with its sign | unity current-gain frequency and phase of integrator 1 with every load (AC of `benches/model.sp`) |
| input pole, wells' share of the input capacitance | admittance of the input pins, with and without the bench source (`cpin`, 2 pF per pin unless a row sets it) and the input capacitor (same AC) |
| leak of integrator 1 | signed DC gain in operation (`benches/integrator.sp`) |
| g2 with its sign, leak and input pole of integrator 2 | `benches/g2.sp` |
| DAC update delay, comparator offset, late decisions | retiming delay, untrimmed offset and delays at 0.1 and 1 uA (`benches/comparator.sp`) |
| thermal noise at the input, DAC1 flicker steered by the bit | .noise of integrator 1 with DAC1 and of one DAC cell |

The noise figures are estimates.
.noise runs with the chopper at rest, so the flicker of the devices ahead of the output chopper is taken as chopped out of band, and the noise behind integrator 1, which rises as f^2 when referred to the input, is left out.
The `model` bench prints `sndr_db`, the best in-band SNDR of ten amplitudes from -20 to -1 dBFS at 4375 Hz over 2^16 cycles with a Hann window and fixed noise seeds.
The `agree` bench runs the transistor loop at +0.5 FS from enable, as the first half of the `dc` bench, and compares its stream mean over the 256 cycles after valid with the noiseless model's over 256 cycles from the sixth decision after release.

| corner | `sndr_db` | `mean_gap` | f_u of integrator 1 (k1) | integrator 1 gain | thermal noise |
|---|---|---|---|---|---|
| tt | 62.1 dB | 0 FS | 31.2 kHz (0.180) | 41.9 dB | 2.4 pA/sqrt(Hz) |
| ss_cold | 61.8 dB | 0 FS | 28.7 kHz (0.166) | 34.5 dB | 2.4 pA/sqrt(Hz) |
| ff_hot | 61.9 dB | 0 FS | 30.3 kHz (0.175) | 41.9 dB | 2.5 pA/sqrt(Hz) |

The figures come from `signoff sim` runs of the `model` and `agree` benches on commit 24d3326, with integrator 1 extracted and the other blocks as schematics.
Thermal noise sets the peak: the tt blocks without noise give 66.3 dB, so the 66 dB stretch goal would need about a twentieth of the thermal noise power.
Integrator 1 reaches 28.7 to 31.2 kHz against the 39.9 kHz of the synthesis, so k1 is 22 to 28% low, which costs about 0.5 dB at tt.
`make model-records` runs the model bench at the three corners and draws the curves below from its block figures, with the text record in build/records/model_records.txt.
Detection at 64 equal bits never fires below 0.95 FS (at most 35 bits at tt), and the stream mean error over 4096 cycles is a gain error of -0.3% at tt and -0.6% at ss_cold.

![model SNDR against amplitude](doc/model_sndr_amplitude.png)
![model SNDR against input frequency](doc/model_sndr_frequency.png)
![model stream mean error](doc/model_stream_mean.png)
![model longest run of equal bits](doc/model_longest_run.png)

## Ports

| port | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog | differential input current, full scale i(inp) - i(inn) = ±1 uA, so a floating source delivers ±0.5 uA at each pin at full scale; source impedance at least 100 MOhm with 0.1 to 2 pF per pin |
| iref | in | analog | 1 uA reference into the pin from a cascoded source of at least 1 GOhm; the pin sits near 0.5 V and is opened in power-down |
| clk | in | VDDL | 2.56 MHz conversion clock, 50% duty cycle |
| en | in | VDDL | asynchronous enable |
| rst_n | in | VDDL | power-on reset, active low |
| bit | out | VDDL | modulator output, one bit per clock, high for +FS feedback |
| valid | out | VDDL | high while bit is trustworthy |
| VDDA, VDDL, VSS | supply | | 0.9 to 1.1 V analog, 1.6 to 1.95 V logic, one ground |

The analog top `curwake` (netlist/curwake.spice) has the ports above less clk, en, rst_n and valid, plus pd, rst_int, clk_cmp and chop from the sequencer `curwake_seq` (rtl/curwake_seq.sv), whose outputs drive the analog switches directly at VDDL levels.
The sequencer also reads bit for its overload detection.

## Wake-up and modes

Counts are clock cycles after en is seen high by the two-stage synchroniser.

| step | cycle | action |
|---|---|---|
| power-down | en or rst_n low | pd high (header off, vdd_sw discharged, iref path open, bias lines clamped), integrators in reset, input wells held at vdd_sw, clk_cmp low, valid low |
| power up | 0 | pd falls, and the header's gate falls slowly, so vdd_sw rises over 0.3 to 0.9 us |
| release | 24 | rst_int falls, the wells are released, clk_cmp starts, chop toggles at every falling edge of clk |
| valid | 30 | valid rises at the falling edge of clk in cycle 30, with the sixth retimed decision after release, or at the first later change of bit if bit has not changed by then |
| disable | any | en low forces pd high, valid low and every state to power-down at once, with or without a clock |
| overload | any | the falling edge that samples the 64th equal bit in a row drops valid and stops clk_cmp, rst_int rises at the next rising edge and holds the integrators and wells for 24 cycles, and valid returns 31 cycles after it fell, as after power-up |

Enable to valid is 31.5 cycles with the synchroniser and the edge of en inside a cycle.
rst_n must be held low until VDDA is within 0.9 to 1.1 V, as a power-on reset does, because the sequencer powers the macro up as soon as rst_n and en are both high.
The release count (RELEASE), the chopper half-period (CHOP_HALF) and the decisions that valid waits (SETTLE) are parameters of `curwake_seq`.
The chopper toggles at every DAC update, so each DAC period holds exactly one chopper edge and the 256-cycle window after valid holds whole chopper periods.

The sequencer samples bit (its input bit_in, because bit is a SystemVerilog keyword) at every falling edge of clk while clk_cmp runs.
The retiming flip-flop updates bit a few nanoseconds after that edge, so each sample is the previous decision, and the sample at the end of the first clk_cmp pulse is skipped because the flip-flop holds no decision yet.
An overload that lasts trips again every 90 cycles (RELEASE + 2 + OVERLOAD_RUN), because bit stands still while clk_cmp is stopped.
The trip also returns chop low and restarts the count that valid waits.
The run length (OVERLOAD_RUN, 64) is a parameter like the others.


## Layout

![integrator 1 layout](doc/layout_integrator1.png)

Integrator 1 with its three DAC1 units is drawn by `layout/curwake_integrator1.py` with klayout.db, which writes build/layout/curwake_integrator1.gds (`make layout`, and CI draws it before sign-off).
The block is 110.6 um by 208.6 um.
- The bulk-driven input pair stands in common centroid across split n-wells (M1pa and M1na over M1nb and M1pb), each device in a well of its own input node, and the wells of one node are joined by metal. The output devices M2p and M2n sit in small wells of the same nodes beside the output chopper.
- The chopped nodes (yp, yn) and the cascode sources under them (mp, mn, scp, scn) are short met1 links in a mirror-symmetric row, at 2.4 to 3.2 fF each. The chopper phase lines keep at least four tracks from the quiet nets and two from every other signal, with supply tracks between where they run, and their met4 trunks keep 2.1 um from every signal trunk and 4.9 um from the input wells' and the plates' mirrored trunks.
- The DAC1 tails are whole 5 um fingers in one row between two shorted dummies, in the model bin of the bias generator's reference diode.
- The integrating capacitor is six equal 28 um by 28 um cap_mim_m3_1 units with split bottom plates, and two 20 um by 20 um units ground the plates for the common-mode loop.

`signoff/curwake_integrator1.toml` (kind analog) runs Magic's and KLayout's DRC, netgen LVS and Magic's extraction on the block, with one row of its own (`int1_op`).
In `signoff/curwake.toml` the block has its layout key, so every loop bench and the integrator rows simulate the extracted netlist, and each run's cells.spice names it as extracted by Magic.
![comparator layout](doc/layout_comparator.png)

The comparator is drawn by `layout/curwake_comparator.py` on the primitives of `layout/devices.py` (98.3 um by 60.6 um).
Its input pair and transimpedance loads stand in common centroid as cross-coupled quads over two rows, and the latch and the SR latch are mirror-symmetric in an nmos row and an upside-down pmos row around one shared channel, which keeps the latch nodes near 8 fF.
`signoff/curwake_comparator.toml` (kind analog) checks it with one row of its own, the delay of the cell alone (`comparator_cell` deck), and its layout key in `signoff/curwake.toml` makes `comparator_delay` an extracted figure.
![retiming flip-flop layout](doc/layout_retime.png)

The retiming flip-flop is drawn by `layout/curwake_retime.py` on the same primitives (46.4 um by 21.4 um): an nmos row and a pmos row in the order of the signal, clock buffer, master, slave, keeper and the q and qb drivers side by side.
`signoff/curwake_retime.toml` (kind analog) checks it with one row of its own, the falling clock edge to the later of q and qb with 32 fF on each (`retime_cell` deck, at most 10 ns), and its layout key in `signoff/curwake.toml` puts the extracted cell into every loop bench.
The three block configurations take their kind, kit and corners from `signoff/blocks/corners.toml`.
The level shifter, the bias generator, integrator 2, the DAC0 and DAC2 cells and the input capacitor are schematics with estimated wire loads.

## Sequencer flow

`make flow` (flow/run.sh) takes `curwake_seq` through the stock OpenROAD-flow-scripts in `FLOW_HOME` on sky130hd, from synthesis through placement, clock tree and routing to the final database, in build/flow/.
The flow repairs the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners together, which are the ends of the VDDL range, with a hold margin of 0.1 ns.
Timing is repaired after the clock tree is built, because the port budgets count from the tree's mean clock arrival.
flow/report.tcl then times the routed block one corner at a time on the flow's RCX parasitics (one nominal set for both corners) and prints the five figures of the flow rows.
The block has 23 flip-flops and 94 cells after synthesis, and the whole flow takes about 1.3 CPU minutes on one thread.
The setup figures are set by the 10 ns bound on en and rst_n, and the clocked paths keep more than 40 ns at the slow corner.

| port | constraint (flow/constraint.sdc) | reason |
|---|---|---|
| clk | 390.625 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold | 2.56 MHz conversion clock |
| bit_in | 2 to 60 ns after the falling edge of clk | the retiming flip-flop and the level shifter move bit only after that edge |
| en, rst_n | at most 10 ns to every clear, no hold check | asynchronous, and they reach only the flops' clears, whose release the enable synchroniser covers |
| pd, rst_int, clk_cmp, chop, valid | settled 150 ns before the next rising edge of clk, 50 fF load | leaves most of a half period to the chip's reader of valid and to the switches |

Every cell and net is derated by 5% early and late, and every input is driven by sky130_fd_sc_hd__buf_2.

## Use

The project needs these tools, which the machine image provides:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Magic and Netgen, and the sky130A kit under `PDK_ROOT`.
- OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME`, with Yosys.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest, and klayout for the layout script).

| command | what it does |
|---|---|
| `make test` | runs the Python tests, draws the layout and runs `signoff run` on every configuration in signoff/; CI runs this through `.ci/run` |
| `make layout` | draws integrator 1, the comparator and the retiming flip-flop into build/layout/ |
| `make flow` | runs the sequencer through the stock OpenROAD flow into build/flow/ and prints the flow rows' figures |
| `make` | runs the sine bench at tt with 2 pF and with 0.1 pF per pin (about 40 CPU minutes each) and plots the 2 pF record's bitstream and spectrum into doc/bitstream.png and doc/spectrum.png |
| `make sines` | runs the sine bench once at ss_cold and ff_hot with 2 pF and with 0.1 pF per pin (about 40 CPU minutes each run) into build/records/ |
| `make overload` | runs the overload bench once at ss_cold and ff_hot into build/records/ |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (benches/crossings.toml) into build/records/ |
| `make model-records` | runs the model bench at tt, ss_cold and ff_hot and draws the model's curves into doc/model_*.png, with the record in build/records/ (about 5 CPU minutes) |
| `make dac` | DAC cell matching, 20 mismatch samples at tt |
| `make junction` | source-to-well junction and vertical pnp current of an input device against forward bias, at ff_hot |

The whole `signoff run` takes about 170 CPU minutes (run of 4b4e263), and doc/design_notes.rst lists each bench's share.

## Documents

- doc/datasheet.md: the datasheet, with every row over the corners and the run that made it.
- doc/design_review.rst: the findings of the design reviews and the test or run that covers each.
- doc/design_notes.rst: design attempts that missed, with cause and fix, and the CPU minutes of each bench.
- doc/crossings.rst: the short benches at the crossings of the specification's ranges.

## License

Apache-2.0, in LICENSE.
