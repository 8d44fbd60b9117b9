# Curwake

Curwake is a current-mode, second-order, continuous-time delta-sigma modulator for a wearable biopotential chip.
It converts a differential input current of ±1 uA full scale in a 20 kHz band into a 1-bit stream at 2.56 MHz (OSR 64).
The analog part runs from 0.9 to 1.1 V in SKY130 on low-threshold devices, and its integrators take the input on the n-wells of bulk-driven PMOS current mirrors, which keeps the input nodes within about 0.2 V of the supply.
A SystemVerilog sequencer on the 1.6 to 1.95 V logic supply powers the macro up, holds and releases the integrators, runs the chopper and the comparator clock, and raises valid.

```
  iref ─►[sw]─► bias ── vbn, vcn ───────────┬────────────────┬───────────────┐
  VDDA ─[header]─► vdd_sw (all analog)      ▼                ▼               ▼
  inp ──►┐                        ┌──────────────────┐  ┌─────────────┐  ┌────────────┐ d ┌────────┐ q,qb
  inn ──►┤ chopper ─► bulk-driven │ integrator 1     │  │ integrator 2│  │ comparator │──►│ retime │──┬─► level shift ─► bit
  DAC1 ─►┘   mirrors ─► chopper ─►│ C1, gm1, CMFB    ├─►│ C2, gm2,CMFB├─►│ TIA, latch │   └────────┘  │
   ▲                              └──────────────────┘  └─────────────┘  └────────────┘◄── DAC0 ◄────┤
   └─────────────────────────────────────────── DAC2 into integrator 2 ◄─────────────────────────────┘
  clk, en, rst_n ─► sequencer (VDDL) ─► pd, rst_int, clk_cmp, chop, valid
```

The loop is a CIFB structure with NRZ current DACs and a noise transfer function with both zeros at DC and an out-of-band gain of 1.5.
The comparator decides at the rising edge of clk_cmp and the retiming flip-flop updates the DACs at the falling edge, so the excess loop delay is exactly half a period.
For that delay the synthesis in `model/synthesis.py` gives k1 = 0.229, k2 = 0.781 and k0 = 0.362, which set the integrating capacitors through k/Ts = gm/C and the DAC units (DAC1 three units of FS/3, DAC2 and DAC0 one unit each).

## Results

Every figure below is a schematic figure (no block is drawn yet) from one whole `signoff run signoff/curwake.toml` in a fresh clone, the run that CI makes.
Corners are tt (1.0 V, 27 C), ss_cold (0.9 V, 0 C) and ff_hot (1.1 V, 70 C), and mismatch rows use 10 fixed-seed samples at tt.
The time-domain model is not built yet, so no model figure is given, and the model rows stand open.

| row | limit | figure | bench, corners |
|---|---|---|---|
| enable to valid | at most 64 cycles (goal 32) | 31.6 cycles | wake, every corner |
| bias error at valid | at most 2% | 0.20%, 0.24%, 0.30% | wake, tt, ss_cold, ff_hot |
| power-down supply current | at most 100 nA | 0.32 nA, and 0.18 nA with the clock stopped as en falls | pdown, ff_hot |
| active power | at most 75 uW | 16.8 uW | dc, tt |
| stream mean error at +0.5 FS, 256 cycles | at most 0.03 FS | 0 to 0.016 FS | dc, tt, 10 samples |
| stream mean error at -0.5 FS, 256 cycles | at most 0.03 FS | 0 to 0.016 FS | dc, tt, 10 samples |
| transistor SNDR, -3 dBFS, 4096 cycles | at least 60 dB | 69.1 dB | sine, tt |
| comparator delay at 0.1 uA | at most 20 ns | 7.0, 9.0, 6.5 ns | comparator, tt, ss_cold, ff_hot |
| integrator 1 DC current gain | at least 30 dB | 46.2 to 48.1 dB, no hysteresis | integrator, tt, 10 samples |
| common-mode phase margin, integrator 1 | at least 45 deg | 68.8, 71.1, 65.4 deg | stability, tt, ss_cold, ff_hot |
| common-mode phase margin, integrator 2 | at least 45 deg | 96.5, 103.3, 88.6 deg | stability, tt, ss_cold, ff_hot |
| bias after a 20 us supply ramp | at most 2% | 0.12%, 0.52%, 0.51% | startup, tt, ss_cold, ff_hot |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | seqbench |

The comparator delay at 10 nA and 1 uA is 7.6 and 5.5 ns at tt, and 11.8 and 6.9 ns at ss_cold.
The iref pin sits at 0.51 V at tt and 0.54 V at ss_cold.
Rows that are not met, and parts that are not built, stand in `signoff/pending` with their reasons, so the verdict is SIGNOFF OPEN.

![bitstream](doc/bitstream.png)

![spectrum](doc/spectrum.png)

Both plots come from the record of that sine run and are drawn by `doc/plots.py`, which `make` runs.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog | differential input current, full scale i(inp) - i(inn) = ±1 uA, so a floating source delivers ±0.5 uA at each pin at full scale; source impedance at least 100 MOhm |
| iref | in | analog | 1 uA reference into the pin from a cascoded source of at least 1 GOhm; the pin sits near 0.5 V and is opened in power-down |
| clk | in | VDDL | 2.56 MHz conversion clock, 50% duty cycle |
| en | in | VDDL | asynchronous enable |
| rst_n | in | VDDL | power-on reset, active low |
| bit | out | VDDL | modulator output, one bit per clock, high for +FS feedback |
| valid | out | VDDL | high while bit is trustworthy |
| VDDA, VDDL, VSS | supply | | 0.9 to 1.1 V analog, 1.6 to 1.95 V logic, one ground |

The analog top `curwake` (netlist/curwake.spice) has the ports above less clk, en, rst_n and valid, plus pd, rst_int, clk_cmp and chop from the sequencer `curwake_seq` (rtl/curwake_seq.sv), whose outputs drive the analog switches directly at VDDL levels.

## Wake-up and modes

Counts are clock cycles after en is seen high by the two-stage synchroniser.

| step | cycle | action |
|---|---|---|
| power-down | en or rst_n low | pd high (header off, iref path open, bias lines clamped), integrators in reset, input wells held at vdd_sw, clk_cmp low, valid low |
| power up | 0 | pd falls |
| release | 24 | rst_int falls, the wells are released, clk_cmp starts, chop toggles at every falling edge of clk |
| valid | 30 | valid rises at the falling edge of clk in cycle 30, with the sixth retimed decision after release |
| disable | any | en low forces pd high, valid low and every state to power-down at once, with or without a clock |

Enable to valid is 31.6 cycles with the synchroniser and the edge of en inside a cycle.
The release count (RELEASE), the chopper half-period (CHOP_HALF) and the decisions that valid waits (SETTLE) are parameters of `curwake_seq`.
The chopper toggles at every DAC update, so each DAC period holds exactly one chopper edge and the 256-cycle window after valid holds whole chopper periods.

## Use

The project needs these tools, which the machine image provides:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, and the sky130A kit under `PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest).

| command | what it does |
|---|---|
| `make` | runs the whole circuit at tt (the sine bench, about 40 CPU minutes) and plots its bitstream and spectrum into doc/bitstream.png and doc/spectrum.png |
| `make test` | runs the Python tests and `signoff run` on every configuration in signoff/; CI runs this through `.ci/run` |

## Layout

No block is drawn yet. The first integrator with its DAC cells is the first block to be drawn, then the comparator and the retiming flip-flop.

## Documents

- doc/design_review.rst: the findings of the design reviews and the test or run that covers each.
- doc/design_notes.rst: design attempts that missed, with cause and fix.
