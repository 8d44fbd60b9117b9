Curwake common-mode loops of both integrators, opened one at a time at the sense gates
.include benches/lib/reference.spice
.include benches/lib/source.spice

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Xref iref vdda 0 bench_iref
Xbias iref 0 vddl vdda 0 vbn vcn vbp vcp curwake_bias
Vq q 0 {vdd}
Vqb qb 0 0
Vchop chop 0 0
Vrst rst 0 0

* differential servos, dc only
* dac1 and dac2 would otherwise rail both integrators and cut off one sense device of each.
* each servo feeds the filtered plate difference back as a current at the integrator's input
* pins, and the 1 GH and 1 F filter leaves it below 1e-12 of its dc gain from 10 Hz up
Bd1 d1 0 v = v(y1p) - v(y1n)
Lf1 d1 f1 1g
Cf1 f1 0 1
Bs1 inn inp i = 10m*v(f1)
Bd2 d2 0 v = v(z2p) - v(z2n)
Lf2 d2 f2 1g
Cf2 f2 0 1
Bs2 x1n x1p i = 10m*v(f2)

* loop opening: a test voltage in series with each sense gate, common to both gates of a
* loop. the gates draw no current below 1 GHz, so -v(plate)/v(gate) is the loop gain
Vt1p s1p y1p dc 0 ac 1
Vt1n s1n y1n dc 0 ac 1
Vt2p s2p z2p dc 0 ac 1
Vt2n s2n z2n dc 0 ac 1

* integrator 1 with its source and dac1, integrator 2 and dac2 as loads
Xsrc inp inn 0 bench_source
Xint1 inp inn x1p x1n y1p y1n s1p s1n q qb chop rst vbn vcn vddl vdda 0 curwake_integrator1
Xint2 x1p x1n x2p x2n z2p z2n s2p s2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb x1p x1n vbn vcn 0 curwake_dac_cell

* the comparator and dac0 load integrator 2, clock parked low
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb x2p x2n vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
save v(y1p) v(y1n) v(z2p) v(z2n) v(s1p) v(s1n) v(s2p) v(s2n) v(vddl) v(chop)

foreach state 0 1
  if $state = 1
    alter vchop dc = $logic
  end

  * both sense devices of each loop must conduct, with the plate difference nulled
  op
  let logic = v(vddl)
  set logic = $&logic
  let chopped = v(chop)
  let gate1p = v(s1p)
  let gate1n = v(s1n)
  let gate2p = v(s2p)
  let gate2n = v(s2n)
  let split1_mv = (gate1p - gate1n)*1e3
  let split2_mv = (gate2p - gate2n)*1e3
  echo "chop at $&chopped V: int1 sense gates $&gate1p $&gate1n V, int2 sense gates $&gate2p $&gate2n V"
  echo "int1_sense_split_mv_$state = $&split1_mv"
  echo "int2_sense_split_mv_$state = $&split2_mv"
  * a gate under 0.35 V leaves its device off, about 1/300 of the working current
  if abs(split1_mv) > 10
    set sense_off
  end
  if abs(split2_mv) > 10
    set sense_off
  end
  let lowest = gate1p
  if gate1n < lowest
    let lowest = gate1n
  end
  if gate2p < lowest
    let lowest = gate2p
  end
  if gate2n < lowest
    let lowest = gate2n
  end
  if lowest < 0.35
    set sense_off
  end

  * integrator 1 open, integrator 2 closed
  alter vt1p acmag = 1
  alter vt1n acmag = 1
  alter vt2p acmag = 0
  alter vt2n acmag = 0
  ac dec 20 10 1g
  let loop = -(v(y1p) + v(y1n))/(v(s1p) + v(s1n))
  let loop_db = db(loop)
  let loop_deg = 180/PI*cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_deg at=unity
  meas ac low_db find loop_db at=10
  meas ac low_deg find loop_deg at=10
  * phase wrapped into (-360, 0], so a loop with positive feedback reads a negative margin
  let margin = 180 + phase - 360*ceil(phase/360)
  let unity_mhz = unity/1e6
  echo "int1_cm_pm_deg_$state = $&margin"
  echo "int1_cm_unity_mhz_$state = $&unity_mhz"
  echo "int1_cm_loop_db_$state = $&low_db"
  echo "int1_cm_loop_deg_$state = $&low_deg"
  set margin1_$state = $&margin

  * integrator 2 open, integrator 1 closed
  alter vt1p acmag = 0
  alter vt1n acmag = 0
  alter vt2p acmag = 1
  alter vt2n acmag = 1
  ac dec 20 10 1g
  let loop = -(v(z2p) + v(z2n))/(v(s2p) + v(s2n))
  let loop_db = db(loop)
  let loop_deg = 180/PI*cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_deg at=unity
  meas ac low_db find loop_db at=10
  meas ac low_deg find loop_deg at=10
  let margin = 180 + phase - 360*ceil(phase/360)
  let unity_mhz = unity/1e6
  echo "int2_cm_pm_deg_$state = $&margin"
  echo "int2_cm_unity_mhz_$state = $&unity_mhz"
  echo "int2_cm_loop_db_$state = $&low_db"
  echo "int2_cm_loop_deg_$state = $&low_deg"
  set margin2_$state = $&margin
end

* worst chopper state, and no figure at all while a sense device is off
let first = $margin1_0
let second = $margin1_1
let worst1 = (first + second - abs(first - second))/2
let first = $margin2_0
let second = $margin2_1
let worst2 = (first + second - abs(first - second))/2
if $?sense_off
  echo "a sense device is off, so the loops are not at their working point"
else
  echo "int1_cm_pm_deg = $&worst1"
  echo "int2_cm_pm_deg = $&worst2"
end
.endc
.end
