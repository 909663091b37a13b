WAFT unit delay, pulse width and ramps at fixed references
* ==============================================================================
* unit_tt.sp    Unit delay at ideal references, typical corner
* ==============================================================================
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../build/cells/waft_mux.spice
.include ../../build/cells/waft_de.spice
.include ../../build/spice/unit.sp

.param wire_scale=1 res_tx=1 cap_tx=1
.param vsup=0.70 vrefn_dc=0.337 vsgp_dc=0.343
.options temp=25 tnom=25

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd    vdd    0 {vsup}
Vss    vss    0 0
Vrefn  vrefn  0 {vrefn_dc}
Vrefp  vrefp  0 {vsup-vsgp_dc}
Vboost boost  0 0
Vbstb  boostb 0 {vsup}
Vsel   sel    0 0
Vselb  selb   0 {vsup}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* A one-UI pulse first, then a long pulse whose two edges give the unit delay.
Vsrc  src 0 PWL(0 0 200p 0 220p {vsup} 325p {vsup} 345p 0 2000p 0 2020p {vsup} 3800p {vsup} 3820p 0)
Rsrc  src n0 {200*res_tx}

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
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

.control
set noaskquit
let results = vector(3)
foreach vs 0.700 0.735 0.665
  alterparam vsup=$vs
  reset
  tran 0.5p 5600p
  let half = $vs/2
  let low  = 0.1*$vs
  let high = 0.9*$vs

  * unit delay, long pulse, units 2 to 8
  meas tran t2r  when v(n2)=half  cross=1 td=1900p
  meas tran t8r  when v(n8)=half  cross=1 td=1900p
  meas tran t2f  when v(n2)=half  cross=1 td=3700p
  meas tran t8f  when v(n8)=half  cross=1 td=3700p
  let tu_rise = (t8r-t2r)/6
  let tu_fall = (t8f-t2f)/6
  let tu_ps = 1e12*(tu_rise+tu_fall)/2

  * one-UI pulse after one and after ten units
  meas tran a1 when v(n1)=half  cross=1
  meas tran b1 when v(n1)=half  cross=2
  meas tran a10 when v(n10)=half cross=1
  meas tran b10 when v(n10)=half cross=2
  let width_in_ps  = 1e12*(b1-a1)
  let width_out_ps = 1e12*(b10-a10)
  let width_loss_pct = 100*(width_in_ps-width_out_ps)/width_in_ps

  * 10 to 90 % ramps inside unit 4, both edges
  let ramp_ps = 0
  foreach node xu4.y xu4.xde.mid fb4 n5
    meas tran lo1 when v($node)=low  cross=1 td=1900p
    meas tran hi1 when v($node)=high cross=1 td=1900p
    meas tran lo2 when v($node)=low  cross=1 td=3700p
    meas tran hi2 when v($node)=high cross=1 td=3700p
    let r1 = 1e12*abs(hi1-lo1)
    let r2 = 1e12*abs(hi2-lo2)
    if r1 > ramp_ps
      let ramp_ps = r1
    end
    if r2 > ramp_ps
      let ramp_ps = r2
    end
    echo ramp $node rise/fall $&r1 $&r2
  end

  echo vdd = $vs
  print tu_rise tu_fall
  echo tu_ps = $&tu_ps
  echo width_in_ps = $&width_in_ps
  echo width_out_ps = $&width_out_ps
  echo width_loss_pct = $&width_loss_pct
  echo ramp_ps = $&ramp_ps
end
.endc
.end
