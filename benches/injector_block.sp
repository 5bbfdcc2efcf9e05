injector and tap string testbench

.param c4=0 c3=0 c2=0 c1=0 c0=0 enable=1
.param kick_bl=0 kick_blb=0 kick_amps=360u
.param roff=1e12

* Supply and bench current
Vvddp vddp 0 {vdd}
Itest itest 0 dc 5u

* Code and enable drive
Vcode4 code4_source 0 {c4*vdd}
Vcode3 code3_source 0 {c3*vdd}
Vcode2 code2_source 0 {c2*vdd}
Vcode1 code1_source 0 {c1*vdd}
Vcode0 code0_source 0 {c0*vdd}
Venable enable_source 0 {enable*vdd}
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Renable enable_source inj_en 1k

* Device under test
Xstring vddp t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 itest 0 tap_string
Xreference vddp r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 rend 0 tap_string
Xdecode code4 code3 code2 code1 code0 inj_en
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pull_bl_b pull_blb_b vddp 0 injector_decode
Xinjector t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 bl blb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pull_bl_b pull_blb_b vddp injector

* Bitline loads
Cbl bl 0 110f
Cblb blb 0 110f

* Latch kickback on the pulled bitline
* A 360 uA pulse for 0.25 ns removes about 90 fC, which takes the bitline and the
* selected PULL node (about 150 fF together) down by about 0.5 V.
Ikick_bl bl 0 pwl(0 0 10n 0 10.05n {kick_bl*kick_amps} 10.25n {kick_bl*kick_amps} 10.3n 0)
Ikick_blb blb 0 pwl(0 0 10n 0 10.05n {kick_blb*kick_amps} 10.25n {kick_blb*kick_amps} 10.3n 0)

* Off-state probe
* Only the disabled run lowers roff, so in every other run these 1e12 ohm legs carry
* picoamperes and move nothing.
Voff off_level 0 {vdd-0.3}
Roff_bl bl off_level {roff}
Roff_blb blb off_level {roff}

.control
set num_threads=1
save v(bl) v(blb) v(off_level) v(vddp) v(t1) v(t15)

* Settled level and kick recovery per code
foreach code 15 1 0 -1 -15
  let c = $code
  let mag = abs(c)
  let b3 = floor(mag/8)
  let b2 = floor(mag/4) - 2*b3
  let b1 = floor(mag/2) - 2*floor(mag/4)
  let b0 = mag - 2*floor(mag/2)
  let sgn = c gt 0
  let other = 1 - sgn
  set sign = p
  if c lt 0
    set sign = m
  end
  set tag = "$sign$&mag"
  alterparam c4 = $&sgn
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  alterparam kick_blb = $&sgn
  alterparam kick_bl = $&other
  reset
  tran 10p 70n 0 20p

  let pulled = sgn*v(blb) + other*v(bl)
  let difference = v(bl) - v(blb)
  meas tran settled find difference at=9.9n
  set tap = "t$&mag"
  if mag eq 0
    set tap = "vddp"
  end
  let step = v(vddp) - v($tap)
  meas tran tap_drop find step at=9.9n
  meas tran before find pulled at=9.9n
  meas tran final find pulled at=70n
  meas tran lowest min pulled from=10n to=12n
  let error = abs(pulled - final)
  meas tran recovered when error=100u cross=last
  let settled_mv = 1000*settled
  let expected_mv = 2.5*c
  let kick_mv = 1000*(before - lowest)
  let settle_ns = 1e9*(recovered - 10n)
  let tap_drop_mv = 1000*tap_drop
  let drift_uv = 1e6*(final - before)
  let transfer_error_uv = 1e6*(settled - (2*sgn - 1)*tap_drop)
  echo "diff_{$tag}_mv = $&settled_mv"
  echo "expected_{$tag}_mv = $&expected_mv"
  echo "kick_{$tag}_mv = $&kick_mv"
  echo "settle_{$tag}_ns = $&settle_ns"
  echo "drift_{$tag}_uv = $&drift_uv"
  echo "tap_drop_{$tag}_mv = $&tap_drop_mv"
  echo "transfer_error_{$tag}_uv = $&transfer_error_uv"
  destroy all
end

* Disabled injector holds no bitline
alterparam enable = 0
alterparam c4 = 1
alterparam c3 = 1
alterparam c2 = 1
alterparam c1 = 1
alterparam c0 = 1
alterparam kick_bl = 0
alterparam kick_blb = 0
alterparam roff = 1e6
reset
tran 100p 20n
meas tran off_bl find v(bl) at=20n
meas tran off_blb find v(blb) at=20n
meas tran off_target find v(off_level) at=20n
let off_bl_na = 1e3*(off_bl - off_target)
let off_blb_na = 1e3*(off_blb - off_target)
echo "off_bl_na = $&off_bl_na"
echo "off_blb_na = $&off_blb_na"
.endc
.end
