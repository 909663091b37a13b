orpwaft deserialiser: word capture, STOP timing, sampling offset and energy (tt)
* ==============================================================================
* deserialiser_tt.sp    Deserialiser block figures, tt corner
* ==============================================================================
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../build/cells/waft_mux.spice
.include ../../build/cells/waft_de.spice
.include ../../build/cells/des_tap.spice
.include ../../build/cells/des_hold_lo.spice
.include ../../build/cells/des_hold_hi.spice
.include ../../build/cells/des_flop.spice
.include ../../build/cells/des_stop.spice
.include ../../build/cells/des_freeze.spice
.include ../../build/cells/des_timer.spice
.include ../../build/cells/des_delay.spice
.include ../../build/cells/des_strobe.spice
.include ../../build/spice/unit.sp
.include ../../build/spice/deserialiser.sp

.param wire_scale=1 res_tx=1 cap_tx=1
.param vsup=0.700 vrefn_dc=0.3433 vsgp_dc=0.3493
.param walk=1 sweep=0
.param l0=62 l1=62 l2=62 l3=62 l4=62 l5=62 l6=62 l7=62
.param e0=62 e1=62 e2=62 e3=62 e4=62 e5=62 e6=62 e7=62
.options temp=25 tnom=25

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The references are trimmed for a 125 ps unit in this block, with its node
* loads. 100 ohm stands in for the bias block's output.
Vdd    vdd       0 {vsup}
Vdes   vdes      0 {vsup}
Vrefn  vrefn_src 0 {vrefn_dc}
Rrefn  vrefn_src vrefn 100
Vrefp  vrefp_src 0 {vsup-vsgp_dc}
Rrefp  vrefp_src vrefp 100
Vrst   rst_src   0 PWL(0 {vsup} 800p {vsup} 820p 0)
Rrst   rst_src   rst   200
.ic v(vdd)={vsup} v(vdes)={vsup} v(vrefn)={vrefn_dc} v(vrefp)={vsup-vsgp_dc} v(rst)={vsup} v(rst_src)={vsup}

* ------------------------------------------------------------------------------
* Line and receiver output stage
* ------------------------------------------------------------------------------
* Two sources in series: the walking frames, then the frames of the offset
* search, each switched by its own parameter.
Vwalk  line  mid PWL( 0 0 1000p {0*vsup*walk} 1020p {1*vsup*walk}
+ 1250p {1*vsup*walk} 1270p {0*vsup*walk} 2250p {0*vsup*walk} 2270p {1*vsup*walk}
+ 2375p {1*vsup*walk} 2395p {0*vsup*walk} 2500p {0*vsup*walk} 2520p {1*vsup*walk}
+ 2625p {1*vsup*walk} 2645p {0*vsup*walk} 3500p {0*vsup*walk} 3520p {1*vsup*walk}
+ 3625p {1*vsup*walk} 3645p {0*vsup*walk} 3875p {0*vsup*walk} 3895p {1*vsup*walk}
+ 4000p {1*vsup*walk} 4020p {0*vsup*walk} 4750p {0*vsup*walk} 4770p {1*vsup*walk}
+ 4875p {1*vsup*walk} 4895p {0*vsup*walk} 5250p {0*vsup*walk} 5270p {1*vsup*walk}
+ 5375p {1*vsup*walk} 5395p {0*vsup*walk} 6000p {0*vsup*walk} 6020p {1*vsup*walk}
+ 6125p {1*vsup*walk} 6145p {0*vsup*walk} 6625p {0*vsup*walk} 6645p {1*vsup*walk}
+ 6750p {1*vsup*walk} 6770p {0*vsup*walk} 7250p {0*vsup*walk} 7270p {1*vsup*walk}
+ 7375p {1*vsup*walk} 7395p {0*vsup*walk} 8000p {0*vsup*walk} 8020p {1*vsup*walk}
+ 8125p {1*vsup*walk} 8145p {0*vsup*walk} 8500p {0*vsup*walk} 8520p {1*vsup*walk}
+ 8625p {1*vsup*walk} 8645p {0*vsup*walk} 9375p {0*vsup*walk} 9395p {1*vsup*walk}
+ 9500p {1*vsup*walk} 9520p {0*vsup*walk} 9750p {0*vsup*walk} 9770p {1*vsup*walk}
+ 9875p {1*vsup*walk} 9895p {0*vsup*walk} 10750p {0*vsup*walk} 10770p {1*vsup*walk}
+ 10875p {1*vsup*walk} 10895p {0*vsup*walk} 11000p {0*vsup*walk} 11020p {1*vsup*walk}
+ 11125p {1*vsup*walk} 11145p {0*vsup*walk} 11250p {0*vsup*walk} 11270p {1*vsup*walk}
+ 12125p {1*vsup*walk} 12145p {0*vsup*walk} 12250p {0*vsup*walk} 12270p {1*vsup*walk}
+ 12500p {1*vsup*walk} 12520p {0*vsup*walk} 12625p {0*vsup*walk} 12645p {1*vsup*walk}
+ 13375p {1*vsup*walk} 13395p {0*vsup*walk} 13500p {0*vsup*walk} 13520p {1*vsup*walk}
+ 13875p {1*vsup*walk} 13895p {0*vsup*walk} 14000p {0*vsup*walk} 14020p {1*vsup*walk}
+ 14625p {1*vsup*walk} 14645p {0*vsup*walk} 14750p {0*vsup*walk} 14770p {1*vsup*walk}
+ 15250p {1*vsup*walk} 15270p {0*vsup*walk} 15375p {0*vsup*walk} 15395p {1*vsup*walk}
+ 15875p {1*vsup*walk} 15895p {0*vsup*walk} 16000p {0*vsup*walk} 16020p {1*vsup*walk}
+ 16625p {1*vsup*walk} 16645p {0*vsup*walk} 16750p {0*vsup*walk} 16770p {1*vsup*walk}
+ 17125p {1*vsup*walk} 17145p {0*vsup*walk} 17250p {0*vsup*walk} 17270p {1*vsup*walk}
+ 18000p {1*vsup*walk} 18020p {0*vsup*walk} 18125p {0*vsup*walk} 18145p {1*vsup*walk}
+ 18375p {1*vsup*walk} 18395p {0*vsup*walk} 18500p {0*vsup*walk} 18520p {1*vsup*walk}
+ 19375p {1*vsup*walk} 19395p {0*vsup*walk} 19500p {0*vsup*walk} 19520p {1*vsup*walk}
+ 19625p {1*vsup*walk} 19645p {0*vsup*walk} 19750p {0*vsup*walk} 19770p {1*vsup*walk}
+ 20750p {1*vsup*walk} 20770p {0*vsup*walk})
Vsweep mid   0   PWL( 0 0 {1000p} {0*vsup*sweep} {1000p+20p} {1*vsup*sweep}
+ {1125p} {1*vsup*sweep} {1125p+20p} {0*vsup*sweep}
+ {1250p} {0*vsup*sweep} {1250p+20p} {1*vsup*sweep}
+ {1375p} {1*vsup*sweep} {1375p+20p} {0*vsup*sweep}
+ {1500p} {0*vsup*sweep} {1500p+20p} {1*vsup*sweep}
+ {1625p} {1*vsup*sweep} {1625p+20p} {0*vsup*sweep}
+ {1750p} {0*vsup*sweep} {1750p+20p} {1*vsup*sweep}
+ {1875p} {1*vsup*sweep} {1875p+20p} {0*vsup*sweep}
+ {2000p} {0*vsup*sweep} {2000p+20p} {1*vsup*sweep}
+ {2125p} {1*vsup*sweep} {2125p+20p} {0*vsup*sweep}
+ {2250p} {0*vsup*sweep} {2250p+20p} {1*vsup*sweep}
+ {2375p+(l0)*1p} {1*vsup*sweep} {2375p+(l0)*1p+20p} {0*vsup*sweep}
+ {2500p+(l1)*1p} {0*vsup*sweep} {2500p+(l1)*1p+20p} {1*vsup*sweep}
+ {2625p+(l2)*1p} {1*vsup*sweep} {2625p+(l2)*1p+20p} {0*vsup*sweep}
+ {2750p+(l3)*1p} {0*vsup*sweep} {2750p+(l3)*1p+20p} {1*vsup*sweep}
+ {2875p+(l4)*1p} {1*vsup*sweep} {2875p+(l4)*1p+20p} {0*vsup*sweep}
+ {3000p+(l5)*1p} {0*vsup*sweep} {3000p+(l5)*1p+20p} {1*vsup*sweep}
+ {3125p+(l6)*1p} {1*vsup*sweep} {3125p+(l6)*1p+20p} {0*vsup*sweep}
+ {3250p+(l7)*1p} {0*vsup*sweep} {3250p+(l7)*1p+20p} {1*vsup*sweep}
+ {3375p} {1*vsup*sweep} {3375p+20p} {0*vsup*sweep}
+ {3500p} {0*vsup*sweep} {3500p+20p} {1*vsup*sweep}
+ {3750p+(-e0)*1p} {1*vsup*sweep} {3750p+(-e0)*1p+20p} {0*vsup*sweep}
+ {3875p+(-e1)*1p} {0*vsup*sweep} {3875p+(-e1)*1p+20p} {1*vsup*sweep}
+ {4000p+(-e2)*1p} {1*vsup*sweep} {4000p+(-e2)*1p+20p} {0*vsup*sweep}
+ {4125p+(-e3)*1p} {0*vsup*sweep} {4125p+(-e3)*1p+20p} {1*vsup*sweep}
+ {4250p+(-e4)*1p} {1*vsup*sweep} {4250p+(-e4)*1p+20p} {0*vsup*sweep}
+ {4375p+(-e5)*1p} {0*vsup*sweep} {4375p+(-e5)*1p+20p} {1*vsup*sweep}
+ {4500p+(-e6)*1p} {1*vsup*sweep} {4500p+(-e6)*1p+20p} {0*vsup*sweep}
+ {4750p} {0*vsup*sweep} {4750p+20p} {1*vsup*sweep}
+ {5625p} {1*vsup*sweep} {5625p+20p} {0*vsup*sweep}
+ {5750p} {0*vsup*sweep} {5750p+20p} {1*vsup*sweep}
+ {5875p+(-e7)*1p} {1*vsup*sweep} {5875p+(-e7)*1p+20p} {0*vsup*sweep})
Rline  line  rx_a  200
NPrx1  rx_b  rx_a  vdd vdd pmos_rvt l=20n nfin=2
NNrx1  rx_b  rx_a  0   0   nmos_rvt l=20n nfin=2
NPrx2  din   rx_b  vdd vdd pmos_rvt l=20n nfin=4
NNrx2  din   rx_b  0   0   nmos_rvt l=20n nfin=4

* ------------------------------------------------------------------------------
* Deserialiser and its loads
* ------------------------------------------------------------------------------
Xdes   din rst vrefn vrefp q0 q1 q2 q3 q4 q5 q6 q7 strobe vdes 0 deserialiser
NPq0 ql0 q0 vdd vdd pmos_rvt l=20n nfin=2
NNq0 ql0 q0 0   0   nmos_rvt l=20n nfin=2
NPq1 ql1 q1 vdd vdd pmos_rvt l=20n nfin=2
NNq1 ql1 q1 0   0   nmos_rvt l=20n nfin=2
NPq2 ql2 q2 vdd vdd pmos_rvt l=20n nfin=2
NNq2 ql2 q2 0   0   nmos_rvt l=20n nfin=2
NPq3 ql3 q3 vdd vdd pmos_rvt l=20n nfin=2
NNq3 ql3 q3 0   0   nmos_rvt l=20n nfin=2
NPq4 ql4 q4 vdd vdd pmos_rvt l=20n nfin=2
NNq4 ql4 q4 0   0   nmos_rvt l=20n nfin=2
NPq5 ql5 q5 vdd vdd pmos_rvt l=20n nfin=2
NNq5 ql5 q5 0   0   nmos_rvt l=20n nfin=2
NPq6 ql6 q6 vdd vdd pmos_rvt l=20n nfin=2
NNq6 ql6 q6 0   0   nmos_rvt l=20n nfin=2
NPq7 ql7 q7 vdd vdd pmos_rvt l=20n nfin=2
NNq7 ql7 q7 0   0   nmos_rvt l=20n nfin=2
NPst stl strobe vdd vdd pmos_rvt l=20n nfin=4
NNst stl strobe 0   0   nmos_rvt l=20n nfin=4

.control
set noaskquit
* every run starts a new plot, so the figures and the search state live in const
setplot const
let half = 0
let stop_to_freeze_ps = 0
let stop_to_capture_ps = 0
let stop_to_release_ps = 0
let stop_to_release_first_ps = 0
let d7_end_after_stop_ps = 0
let word_errors = 0
let frames_seen = 0
let energy_pj_per_frame = 0
let s0 = 0
let s1 = 0
let s2 = 0
let s3 = 0
let extra = 0
let lq0 = 0
let lq1 = 0
let lq2 = 0
let lq3 = 0
let lq4 = 0
let lq5 = 0
let lq6 = 0
let lq7 = 0
let eq0 = 0
let eq1 = 0
let eq2 = 0
let eq3 = 0
let eq4 = 0
let eq5 = 0
let eq6 = 0
let eq7 = 0

* ------------------------------------------------------------------------------
* Walking one and walking zero
* ------------------------------------------------------------------------------
tran 1p 21500p 0 1p uic
compose want values 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0
let half = v(vdd)[length(v(vdd))-1]/2
let frames_seen = 0
let word_errors = 0
let freeze_max = 0
let capture_max = 0
let release_max = 0
let release_min = 1
let d7_end_max = 0
let n = 0
while n lt 24
  let k = n + 1
  let ts = -1
  meas tran ts when v(strobe)=$&half rise=$&k td=900p
  if ts lt 0
    break
  end
  let frames_seen = n + 1
  let bad = 0
  let b = 0
  while b lt 8
    let qv = -1
    meas tran qv find v(q$&b) at=$&ts
    let got = qv gt half
    if n lt 16
      let idx = 8*n + b
      if got ne want[idx]
        let bad = 1
      end
    else
      let bad = 1
    end
    let b = b + 1
  end
  let word_errors = word_errors + bad
  let tstop = -1
  meas tran tstop when v(xdes.stop)=$&half rise=$&k td=900p
  let a = -1
  meas tran a when v(xdes.sel)=$&half rise=1 td=$&tstop
  let c = -1
  meas tran c when v(xdes.selb)=$&half fall=1 td=$&tstop
  let freeze = (a gt c)*a + (c ge a)*c - tstop
  let tcap = -1
  meas tran tcap when v(xdes.cap)=$&half rise=1 td=$&tstop
  let a = -1
  meas tran a when v(xdes.sel)=$&half fall=1 td=$&tstop
  let c = -1
  meas tran c when v(xdes.selb)=$&half rise=1 td=$&tstop
  let late = (a gt c)*a + (c ge a)*c - tstop
  let early = (a lt c)*a + (c le a)*c - tstop
  if tstop lt 0 | tcap lt tstop | a lt tstop | c lt tstop
    echo error: timing edge missing in frame $&k
    let word_errors = word_errors + 100
  end
  if n lt 16
    let idx = 8*n + 7
    if want[idx] eq 1
      let tend = -1
      meas tran tend when v(din)=$&half fall=1 td=$&tstop
      let d7 = tend - tstop
      let d7_end_max = (d7 gt d7_end_max)*d7 + (d7 le d7_end_max)*d7_end_max
    end
  end
  let freeze_max = (freeze gt freeze_max)*freeze + (freeze le freeze_max)*freeze_max
  let capture = tcap - tstop
  let capture_max = (capture gt capture_max)*capture + (capture le capture_max)*capture_max
  let release_max = (late gt release_max)*late + (late le release_max)*release_max
  let release_min = (early lt release_min)*early + (early ge release_min)*release_min
  let n = n + 1
end

* energy a frame, frames 1 to 15, the block's own supply
let e = 0
meas tran e integ i(vdes) from=2250p to=19750p
let energy = -e*v(vdd)[length(v(vdd))-1]/14

* ------------------------------------------------------------------------------
* Sampling offset
* ------------------------------------------------------------------------------
* Each boundary is moved on its own: a late move of the start of Dk finds the
* late edge of Dk's window, an early move of its end the early edge. Six halvings
* of 30 to 94 ps set each edge to 1 ps.
let const.half = half
let const.stop_to_freeze_ps = freeze_max*1e12
let const.stop_to_capture_ps = capture_max*1e12
let const.stop_to_release_ps = release_max*1e12
let const.stop_to_release_first_ps = release_min*1e12
let const.d7_end_after_stop_ps = d7_end_max*1e12
let const.word_errors = word_errors
let const.frames_seen = frames_seen
let const.energy_pj_per_frame = energy*1e12
setplot const
alterparam walk = 0
alterparam sweep = 1
let llo = vector(8)*0 + 30
let lhi = vector(8)*0 + 94
let elo = vector(8)*0 + 30
let ehi = vector(8)*0 + 94
compose wlate values 0 1 0 1 0 1 0 1
compose wearly values 1 0 1 0 1 0 1 1
let search_errors = 0
let it = 0
while it lt 6
  let lm = (llo + lhi)/2
  let em = (elo + ehi)/2
  let x = lm[0]
  alterparam l0 = $&x
  let x = em[0]
  alterparam e0 = $&x
  let x = lm[1]
  alterparam l1 = $&x
  let x = em[1]
  alterparam e1 = $&x
  let x = lm[2]
  alterparam l2 = $&x
  let x = em[2]
  alterparam e2 = $&x
  let x = lm[3]
  alterparam l3 = $&x
  let x = em[3]
  alterparam e3 = $&x
  let x = lm[4]
  alterparam l4 = $&x
  let x = em[4]
  alterparam e4 = $&x
  let x = lm[5]
  alterparam l5 = $&x
  let x = em[5]
  alterparam e5 = $&x
  let x = lm[6]
  alterparam l6 = $&x
  let x = em[6]
  alterparam e6 = $&x
  let x = lm[7]
  alterparam l7 = $&x
  let x = em[7]
  alterparam e7 = $&x
  reset
  tran 1p 6300p 0 1p uic
  let ts = -1
  meas tran ts when v(strobe)=$&const.half rise=1 td=900p
  let const.s0 = ts
  let ts = -1
  meas tran ts when v(strobe)=$&const.half rise=2 td=900p
  let const.s1 = ts
  let ts = -1
  meas tran ts when v(strobe)=$&const.half rise=3 td=900p
  let const.s2 = ts
  let ts = -1
  meas tran ts when v(strobe)=$&const.half rise=4 td=900p
  let const.s3 = ts
  let extra = -1
  meas tran extra when v(strobe)=$&const.half rise=5 td=900p
  let const.extra = extra
  let qv = -1
  meas tran qv find v(q0) at=$&const.s1
  let const.lq0 = qv
  let qv = -1
  meas tran qv find v(q0) at=$&const.s2
  let const.eq0 = qv
  let qv = -1
  meas tran qv find v(q1) at=$&const.s1
  let const.lq1 = qv
  let qv = -1
  meas tran qv find v(q1) at=$&const.s2
  let const.eq1 = qv
  let qv = -1
  meas tran qv find v(q2) at=$&const.s1
  let const.lq2 = qv
  let qv = -1
  meas tran qv find v(q2) at=$&const.s2
  let const.eq2 = qv
  let qv = -1
  meas tran qv find v(q3) at=$&const.s1
  let const.lq3 = qv
  let qv = -1
  meas tran qv find v(q3) at=$&const.s2
  let const.eq3 = qv
  let qv = -1
  meas tran qv find v(q4) at=$&const.s1
  let const.lq4 = qv
  let qv = -1
  meas tran qv find v(q4) at=$&const.s2
  let const.eq4 = qv
  let qv = -1
  meas tran qv find v(q5) at=$&const.s1
  let const.lq5 = qv
  let qv = -1
  meas tran qv find v(q5) at=$&const.s2
  let const.eq5 = qv
  let qv = -1
  meas tran qv find v(q6) at=$&const.s1
  let const.lq6 = qv
  let qv = -1
  meas tran qv find v(q6) at=$&const.s2
  let const.eq6 = qv
  let qv = -1
  meas tran qv find v(q7) at=$&const.s1
  let const.lq7 = qv
  let qv = -1
  meas tran qv find v(q7) at=$&const.s3
  let const.eq7 = qv
  setplot const
  if s3 lt 0 | extra gt 0
    echo error: offset search frame lost or extra strobe
    let search_errors = search_errors + 1
  end
  if (lq0 gt half) eq wlate[0]
    let llo[0] = lm[0]
  else
    let lhi[0] = lm[0]
  end
  if (eq0 gt half) eq wearly[0]
    let elo[0] = em[0]
  else
    let ehi[0] = em[0]
  end
  if (lq1 gt half) eq wlate[1]
    let llo[1] = lm[1]
  else
    let lhi[1] = lm[1]
  end
  if (eq1 gt half) eq wearly[1]
    let elo[1] = em[1]
  else
    let ehi[1] = em[1]
  end
  if (lq2 gt half) eq wlate[2]
    let llo[2] = lm[2]
  else
    let lhi[2] = lm[2]
  end
  if (eq2 gt half) eq wearly[2]
    let elo[2] = em[2]
  else
    let ehi[2] = em[2]
  end
  if (lq3 gt half) eq wlate[3]
    let llo[3] = lm[3]
  else
    let lhi[3] = lm[3]
  end
  if (eq3 gt half) eq wearly[3]
    let elo[3] = em[3]
  else
    let ehi[3] = em[3]
  end
  if (lq4 gt half) eq wlate[4]
    let llo[4] = lm[4]
  else
    let lhi[4] = lm[4]
  end
  if (eq4 gt half) eq wearly[4]
    let elo[4] = em[4]
  else
    let ehi[4] = em[4]
  end
  if (lq5 gt half) eq wlate[5]
    let llo[5] = lm[5]
  else
    let lhi[5] = lm[5]
  end
  if (eq5 gt half) eq wearly[5]
    let elo[5] = em[5]
  else
    let ehi[5] = em[5]
  end
  if (lq6 gt half) eq wlate[6]
    let llo[6] = lm[6]
  else
    let lhi[6] = lm[6]
  end
  if (eq6 gt half) eq wearly[6]
    let elo[6] = em[6]
  else
    let ehi[6] = em[6]
  end
  if (lq7 gt half) eq wlate[7]
    let llo[7] = lm[7]
  else
    let lhi[7] = lm[7]
  end
  if (eq7 gt half) eq wearly[7]
    let elo[7] = em[7]
  else
    let ehi[7] = em[7]
  end
  let it = it + 1
end
let late_edge = (llo + lhi)/2
let early_edge = (elo + ehi)/2
let offsets = (late_edge - early_edge)/2
let windows = late_edge + early_edge
let offset_ps = mean(offsets)
let window_min_ps = vecmin(windows)
let offset_spread_ps = vecmax(offsets) - vecmin(offsets)
if vecmin(llo) le 30 | vecmax(lhi) ge 94 | vecmin(elo) le 30 | vecmax(ehi) ge 94
  echo error: a window edge lies outside the 30 to 94 ps search range
  let search_errors = search_errors + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
print late_edge early_edge offsets
echo stop_to_freeze_ps = $&stop_to_freeze_ps
echo stop_to_capture_ps = $&stop_to_capture_ps
echo stop_to_release_ps = $&stop_to_release_ps
echo stop_to_release_first_ps = $&stop_to_release_first_ps
echo d7_end_after_stop_ps = $&d7_end_after_stop_ps
echo offset_ps = $&offset_ps
echo offset_spread_ps = $&offset_spread_ps
echo window_min_ps = $&window_min_ps
echo word_errors = $&word_errors
echo frames_seen = $&frames_seen
echo search_errors = $&search_errors
echo energy_pj_per_frame = $&energy_pj_per_frame
.endc
.end
