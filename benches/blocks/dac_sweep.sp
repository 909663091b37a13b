WAFT unit delay against trim code, bias generator driving twelve units
* ==============================================================================
* dac_sweep.sp    Unit delay against all 64 trim codes
* ==============================================================================
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../build/cells/waft_mux.spice
.include ../../build/cells/waft_de.spice
.include ../../build/cells/bias_core.spice
.include ../../build/cells/bias_dac.spice
.include ../../build/spice/unit.sp
.include ../../build/spice/bias.sp

.param wire_scale=1 res_tx=1 cap_tx=1
.param vsup=0.70 code=32
.options temp=25 tnom=25
* A 10 Gohm shunt on every node keeps the cold operating points from diverging.
.options rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies, enable and code
* ------------------------------------------------------------------------------
Vdd    vdd    0 {vsup}
Vss    vss    0 0
Ven    en_src 0 {vsup}
Ren    en_src en 200
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)}
Vc0 c0_src 0 {vsup*bit0}
Vc1 c1_src 0 {vsup*bit1}
Vc2 c2_src 0 {vsup*bit2}
Vc3 c3_src 0 {vsup*bit3}
Vc4 c4_src 0 {vsup*bit4}
Vc5 c5_src 0 {vsup*bit5}
Rc0 c0_src c0 200
Rc1 c1_src c1 200
Rc2 c2_src c2 200
Rc3 c3_src c3 200
Rc4 c4_src c4 200
Rc5 c5_src c5 200
Xbias c0 c1 c2 c3 c4 c5 en vrefn vrefp vdd vss bias

* The start-up loop has a second, zero-current solution; these guesses only steer
* the operating point to the running state.
.nodeset v(xbias.xcore.pbias)=0.38 v(xbias.xcore.vth)=0.33 v(xbias.xcore.gate_loop)=0.57 v(xbias.xcore.detect)=0.6

Vboost boost  0 0
Vbstb  boostb 0 {vsup}
Vsel   sel    0 0
Vselb  selb   0 {vsup}

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
* One rising wave front is timed over six units, which holds three rising and three
* falling unit transitions, so rise and fall delays are averaged.
Vsrc  src 0 PWL(0 0 100p 0 120p {vsup})
Rsrc  src n0 {200*res_tx}
Xu0  n0  vss sel selb n1  fb0  vrefn vrefp boost boostb vdd vss waft_unit
Xu1  n1  vss sel selb n2  fb1  vrefn vrefp boost boostb vdd vss waft_unit
Xu2  n2  vss sel selb n3  fb2  vrefn vrefp boost boostb vdd vss waft_unit
Xu3  n3  vss sel selb n4  fb3  vrefn vrefp boost boostb vdd vss waft_unit
Xu4  n4  vss sel selb n5  fb4  vrefn vrefp boost boostb vdd vss waft_unit
Xu5  n5  vss sel selb n6  fb5  vrefn vrefp boost boostb vdd vss waft_unit
Xu6  n6  vss sel selb n7  fb6  vrefn vrefp boost boostb vdd vss waft_unit
Xu7  n7  vss sel selb n8  fb7  vrefn vrefp boost boostb vdd vss waft_unit
Xu8  n8  vss sel selb n9  fb8  vrefn vrefp boost boostb vdd vss waft_unit
Xu9  n9  vss sel selb n10 fb9  vrefn vrefp boost boostb vdd vss waft_unit
Xu10 n10 vss sel selb n11 fb10 vrefn vrefp boost boostb vdd vss waft_unit
Xu11 n11 vss sel selb n12 fb11 vrefn vrefp boost boostb vdd vss waft_unit

.save v(n2) v(n8) v(vrefn) v(vrefp) v(vdd)

.control
set noaskquit
set fastest = 1e9
set slowest = 0
set stepmax = 0
set reversals = 0
set previous = 0
set best = 0
set besterror = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $code
  reset
  tran 1p 2200p
  let half = v(vdd)[0]/2
  let t2 = 0
  let t8 = 0
  meas tran t2 when v(n2)=half cross=1
  meas tran t8 when v(n8)=half cross=1
  let tu = 1e12*(t8-t2)/6
  if t8 = 0
    echo measure failed at code $code, wave front too slow for the window
    let tu = 1000
  end
  let refn = v(vrefn)[0]
  let refp = v(vdd)[0]-v(vrefp)[0]
  echo tu_ps_code$code = $&tu  vrefn = $&refn  vsgp = $&refp

  * summary over the trim window (a higher code is faster)
  if tu < $fastest
    set fastest = $&tu
  end
  if tu > $slowest
    set slowest = $&tu
  end
  let error = abs(tu-125)
  if error < $besterror
    set besterror = $&error
    set best = $code
  end
  if $previous > 0
    let step = $previous - tu
    let inside = (tu >= 112 & tu <= 138) | ($previous >= 112 & $previous <= 138)
    if inside & tu >= 112 & $previous <= 138 & step > $stepmax
      set stepmax = $&step
    end
    if inside & step < 0
      let reversals = $reversals + 1
      set reversals = $&reversals
    end
  end
  set previous = $&tu
  destroy $curplot
end

echo best_code = $best
echo best_error_ps = $besterror
echo step_max_ps = $stepmax
echo reversals = $reversals
echo fastest_ps = $fastest
echo slowest_ps = $slowest
.endc
.end
