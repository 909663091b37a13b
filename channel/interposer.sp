* ==============================================================================
* interposer.sp    Coupled three-line model of 2 mm interposer
* ==============================================================================
* The line values are our own estimate for a 2 um wide, 1 um thick copper line
* in oxide over a ground plane, with its neighbours 2 um away. Copper in a line
* this narrow is near 2.2e-8 ohm m, which gives 11 ohm/mm, and the return path
* brings the loop to 12 ohm/mm. The skin branches follow sqrt(1 + f/20 GHz),
* because the strip is only two skin depths thick at 20 GHz. The capacitance
* of 0.18 pF/mm and the inductance of 0.35 nH/mm above the skin corner make a
* line of about 44 ohm. The dielectric branches hold the loss tangent between
* 0.003 and 0.005 from 1 to 40 GHz.

* ------------------------------------------------------------------------------
* Line, 20 sections of 0.1 mm
* ------------------------------------------------------------------------------
.subckt interposer a_tx v_tx b_tx a_rx v_rx b_rx
X1  a_tx v_tx b_tx a1   v1   b1   interposer_section
X2  a1   v1   b1   a2   v2   b2   interposer_section
X3  a2   v2   b2   a3   v3   b3   interposer_section
X4  a3   v3   b3   a4   v4   b4   interposer_section
X5  a4   v4   b4   a5   v5   b5   interposer_section
X6  a5   v5   b5   a6   v6   b6   interposer_section
X7  a6   v6   b6   a7   v7   b7   interposer_section
X8  a7   v7   b7   a8   v8   b8   interposer_section
X9  a8   v8   b8   a9   v9   b9   interposer_section
X10 a9   v9   b9   a10  v10  b10  interposer_section
X11 a10  v10  b10  a11  v11  b11  interposer_section
X12 a11  v11  b11  a12  v12  b12  interposer_section
X13 a12  v12  b12  a13  v13  b13  interposer_section
X14 a13  v13  b13  a14  v14  b14  interposer_section
X15 a14  v14  b14  a15  v15  b15  interposer_section
X16 a15  v15  b15  a16  v16  b16  interposer_section
X17 a16  v16  b16  a17  v17  b17  interposer_section
X18 a17  v17  b17  a18  v18  b18  interposer_section
X19 a18  v18  b18  a19  v19  b19  interposer_section
X20 a19  v19  b19  a_rx v_rx b_rx interposer_section
.ends interposer

* ------------------------------------------------------------------------------
* One section of the three coupled lines
* ------------------------------------------------------------------------------
* Values are per millimetre. Every line has the same total capacitance, so the
* neighbours carry their outer side as capacitance to ground. The far coupling
* (a to b) comes from inverting the capacitance matrix, as in a uniform oxide.
* Only the line inductance is coupled, because the skin branches hold internal
* inductance, which has no mutual part.
.subckt interposer_section a1 v1 b1 a2 v2 b2
.param length   = 0.1
.param r_line   = 12
.param l_line   = 0.35n
.param c_line   = 0.18p
.param c_couple = 0.028p
.param c_far    = 0.0036p
.param k_couple = {c_couple/c_line}
.param k_far    = 0.045

* skin branches, corners at 4.5 and 47 GHz
.param r_skin1  = {0.21*r_line}
.param l_skin1  = {r_skin1/(6.2832*4.5e9)}
.param r_skin2  = {1.27*r_line}
.param l_skin2  = {r_skin2/(6.2832*47e9)}

* dielectric branches, corners at 2.5 and 25 GHz
.param c_diel   = 0.0015p
.param r_diel1  = {1/(6.2832*2.5e9*c_diel)}
.param r_diel2  = {1/(6.2832*25e9*c_diel)}
.param c_ground = {c_line - 2*c_couple - 2*c_diel}
.param c_outer  = {c_line - c_couple - c_far - 2*c_diel}

* series and skin effect
Ra       a1   a_s1 {r_line*length}
Ra_skin1 a_s1 a_s2 {r_skin1*length}
La_skin1 a_s1 a_s2 {l_skin1*length}
Ra_skin2 a_s2 a_s3 {r_skin2*length}
La_skin2 a_s2 a_s3 {l_skin2*length}
La       a_s3 a2   {l_line*length}

Rv       v1   v_s1 {r_line*length}
Rv_skin1 v_s1 v_s2 {r_skin1*length}
Lv_skin1 v_s1 v_s2 {l_skin1*length}
Rv_skin2 v_s2 v_s3 {r_skin2*length}
Lv_skin2 v_s2 v_s3 {l_skin2*length}
Lv       v_s3 v2   {l_line*length}

Rb       b1   b_s1 {r_line*length}
Rb_skin1 b_s1 b_s2 {r_skin1*length}
Lb_skin1 b_s1 b_s2 {l_skin1*length}
Rb_skin2 b_s2 b_s3 {r_skin2*length}
Lb_skin2 b_s2 b_s3 {l_skin2*length}
Lb       b_s3 b2   {l_line*length}

* coupling
Kav      La   Lv   {k_couple}
Kvb      Lv   Lb   {k_couple}
Kab      La   Lb   {k_far}
Cav      a2   v2   {c_couple*length}
Cvb      v2   b2   {c_couple*length}
Cab      a2   b2   {c_far*length}

* shunt and dielectric loss
Ca       a2   0    {c_outer*length}
Ca_diel1 a2   a_d1 {c_diel*length}
Ra_diel1 a_d1 0    {r_diel1/length}
Ca_diel2 a2   a_d2 {c_diel*length}
Ra_diel2 a_d2 0    {r_diel2/length}

Cv       v2   0    {c_ground*length}
Cv_diel1 v2   v_d1 {c_diel*length}
Rv_diel1 v_d1 0    {r_diel1/length}
Cv_diel2 v2   v_d2 {c_diel*length}
Rv_diel2 v_d2 0    {r_diel2/length}

Cb       b2   0    {c_outer*length}
Cb_diel1 b2   b_d1 {c_diel*length}
Rb_diel1 b_d1 0    {r_diel1/length}
Cb_diel2 b2   b_d2 {c_diel*length}
Rb_diel2 b_d2 0    {r_diel2/length}
.ends interposer_section
