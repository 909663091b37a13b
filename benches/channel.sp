orpwaft channel: interposer loss and coupling
* ==============================================================================
* channel.sp    Interposer insertion loss and neighbour coupling
* ==============================================================================
.include ../channel/interposer.sp

* ------------------------------------------------------------------------------
* Insertion loss, 50 ohm at every end
* ------------------------------------------------------------------------------
Vloss       loss_src   0          dc 0 ac 1
Rloss       loss_src   loss_v_tx  50
Xloss       loss_a_tx  loss_v_tx  loss_b_tx  loss_a_rx  loss_v_rx  loss_b_rx  interposer
Rloss_a_tx  loss_a_tx  0          50
Rloss_b_tx  loss_b_tx  0          50
Rloss_a_rx  loss_a_rx  0          50
Rloss_v_rx  loss_v_rx  0          50
Rloss_b_rx  loss_b_rx  0          50

* ------------------------------------------------------------------------------
* Coupling, one line driven at both ends, the others grounded
* ------------------------------------------------------------------------------
* The zero-volt sources on the grounded victim read the current it draws.
Vself       self_src   0          dc 0 ac 1
Rself       self_src   self_v     50
Xself       0          self_v     0          0          self_v     0          interposer

Vnear_a     near_a_src 0          dc 0 ac 1
Rnear_a     near_a_src near_a     50
Xnear_a     near_a     near_a_vt  0          near_a     near_a_vr  0          interposer
Vnear_a_vt  near_a_vt  0          0
Vnear_a_vr  near_a_vr  0          0

Vnear_b     near_b_src 0          dc 0 ac 1
Rnear_b     near_b_src near_b     50
Xnear_b     0          near_b_vt  near_b     0          near_b_vr  near_b     interposer
Vnear_b_vt  near_b_vt  0          0
Vnear_b_vr  near_b_vr  0          0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* ac lin 2 returns one point in ngspice 45, so the sweep has three: 1 MHz for
* the coupling, 4 GHz for the loss and one between them that is not used.
.control
ac lin 3 1meg 4g
if length(frequency) = 3
  if abs(frequency[0] - 1e6) < 1 & abs(frequency[2] - 4e9) < 1
    let omega    = 2*pi*real(frequency[0])
    let s21      = 2*v(loss_v_rx)[2]
    let c_self   = imag(-i(vself)[0]/v(self_v)[0])/omega
    let c_near_a = imag((i(vnear_a_vt)[0] + i(vnear_a_vr)[0])/v(near_a)[0])/omega
    let c_near_b = imag((i(vnear_b_vt)[0] + i(vnear_b_vr)[0])/v(near_b)[0])/omega
    let loss_db  = -db(s21)
    let coupling_pct = 100*c_near_a/c_self
    if c_near_b < c_near_a
      let coupling_pct = 100*c_near_b/c_self
    end
    print loss_db
    print coupling_pct
  end
end
.endc

.end
