BEDSA device stress on boosted and bootstrapped lines
* ==============================================================================
* stress.sp   worst gate-source and gate-drain voltage in the MDAC
* ==============================================================================
* Two conversions at gain 1 with a full-scale input that changes sign, and
* coarse codes 6 and 1, so that every booster, bootstrap and DAC line switches.
* The OTA outputs carry a fixed capacitor in place of the comparator bank.

.include $ROOT/spice/bedsa_mdac.spice
.include $ROOT/spice/bedsa_drivers.spice

.param gain = 1
.param vddd = 1.2
.param h    = {vddd}
.param s2   = {min(1, floor(gain/2))}
.param s4   = {floor(gain/4)}
.param vind = {0.4/gain}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd    vdd_s   0  {vdd}
rvdd   vdd_s   vdd  0.5
vddd   vddd_s  0  {vddd}
rvddd  vddd_s  vddd 0.5
vrefp  vrefp_s 0  0.8
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0  0.4
rrefn  vrefn_s vrefn 10
vcm    vcm_s   0  0.6
rcm    vcm_s   vcm_b 10
ccm    vcm_b   0  1n
rcmb   vcm_b   vcm  0.1

* full scale, sign changed between the two sampling instants
vinp   inp_s 0 pwl(0 {0.6 + vind/2} 10n {0.6 + vind/2} 11n {0.6 - vind/2})
rinp   inp_s vinp 50
vinn   inn_s 0 pwl(0 {0.6 - vind/2} 10n {0.6 - vind/2} 11n {0.6 + vind/2})
rinn   inn_s vinn 50

* ------------------------------------------------------------------------------
* Phase controls
* ------------------------------------------------------------------------------
* Same slots as the settling bench. The coarse code is 6 in the first
* conversion and 1 in the second.

vc0  c0_s  0 pwl(0 {h} 3n {h} 3.05n 0 20n 0 20.05n {h} 23n {h} 23.05n 0)
vc1  c1_s  0 pwl(0 {h} 4n {h} 4.05n 0 20n 0 20.05n {h} 24n {h} 24.05n 0)
vc2  c2_s  0 pwl(0 {h} 4n {h} 4.05n 0 20n 0 20.05n {h} 24n {h} 24.05n 0)
vc3  c3_s  0 pwl(0 {h*s2} 4n {h*s2} 4.05n 0 20n 0 20.05n {h*s2} 24n {h*s2} 24.05n 0)
vc4  c4_s  0 pwl(0 {h*s4} 4n {h*s4} 4.05n 0 20n 0 20.05n {h*s4} 24n {h*s4} 24.05n 0)
vc5  c5_s  0 pwl(0 0 4n 0 4.05n {h} 12n {h} 12.05n 0 24n 0 24.05n {h} 32n {h} 32.05n 0)
vc6  c6_s  0 pwl(0 {h*(1-s2)} 4n {h*(1-s2)} 4.05n {h} 12n {h} 12.05n 0 20n 0 20.05n {h*(1-s2)} 24n {h*(1-s2)} 24.05n {h} 32n {h} 32.05n 0)
vc7  c7_s  0 pwl(0 {h*(1-s4)} 4n {h*(1-s4)} 4.05n {h} 12n {h} 12.05n 0 20n 0 20.05n {h*(1-s4)} 24n {h*(1-s4)} 24.05n {h} 32n {h} 32.05n 0)
vc8  c8_s  0 pwl(0 {h*s2} 12n {h*s2} 12.05n {h} 20n {h} 20.05n {h*s2} 32n {h*s2} 32.05n {h} 40n {h} 40.05n {h*s2})
vc9  c9_s  0 pwl(0 {h*s4} 12n {h*s4} 12.05n {h} 20n {h} 20.05n {h*s4} 32n {h*s4} 32.05n {h} 40n {h} 40.05n {h*s4})
vc10 c10_s 0 pwl(0 {h*(1-s2)} 12n {h*(1-s2)} 12.05n 0 20n 0 20.05n {h*(1-s2)} 32n {h*(1-s2)} 32.05n 0 40n 0 40.05n {h*(1-s2)})
vc11 c11_s 0 pwl(0 {h*(1-s4)} 12n {h*(1-s4)} 12.05n 0 20n 0 20.05n {h*(1-s4)} 32n {h*(1-s4)} 32.05n 0 40n 0 40.05n {h*(1-s4)})
vc12 c12_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0)
vc13 c13_s 0 pwl(0 0 32n 0 32.05n {h} 40n {h} 40.05n 0)
vc14 c14_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0)
vc15 c15_s 0 pwl(0 0 32n 0 32.05n {h} 40n {h} 40.05n 0)
vc16 c16_s 0 pwl(0 0 32n 0 32.05n {h} 40n {h} 40.05n 0)
vc17 c17_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0)
vc18 c18_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h} 40n {h} 40.05n 0)
vc19 c19_s 0 0
vc20 c20_s 0 0
vc21 c21_s 0 0
vc22 c22_s 0 0
vc23 c23_s 0 0
rc0  c0_s  c0  50
rc1  c1_s  c1  50
rc2  c2_s  c2  50
rc3  c3_s  c3  50
rc4  c4_s  c4  50
rc5  c5_s  c5  50
rc6  c6_s  c6  50
rc7  c7_s  c7  50
rc8  c8_s  c8  50
rc9  c9_s  c9  50
rc10 c10_s c10 50
rc11 c11_s c11 50
rc12 c12_s c12 50
rc13 c13_s c13 50
rc14 c14_s c14 50
rc15 c15_s c15 50
rc16 c16_s c16 50
rc17 c17_s c17 50
rc18 c18_s c18 50
rc19 c19_s c19 50
rc20 c20_s c20 50
rc21 c21_s c21 50
rc22 c22_s c22 50
rc23 c23_s c23 50

* ------------------------------------------------------------------------------
* Converter blocks
* ------------------------------------------------------------------------------

xbias    vdd 0 vbn vbp v03 bedsa_bias
xladder  vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 bedsa_ladder
xdrv  vddd 0
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ p1e p1eb p1 p1b ina inab in2 in2b in4 in4b vcma vcmab vcm2 vcm2b vcm4 vcm4b
+ ts2 ts2b ts4 ts4b th2 th2b th4 th4b d4h d4hb d4l d4lb d2h d2hb d2l d2lb d1h d1hb d1l d1lb
+ d1b d1bb trk trkb azc azcb azf azfb az azb strobe strobeb
+ bedsa_drivers
xmdac  vdd 0 vinp vinn vcm v03 t6 t10 vbn vbp vop vom
+ p1e p1 p1b ina inab in2 in2b in4 in4b vcma vcmab vcm2 vcm2b vcm4 vcm4b
+ ts2 ts4 th2 th4 d4h d4hb d4l d4lb d2h d2hb d2l d2lb d1h d1hb d1l d1lb d1b d1bb
+ bedsa_mdac

* comparator inputs, nine preamplifiers a side
cop  vop 0 225f
com  vom 0 225f

.options method=gear reltol=1e-4
.tran 10p 44n

.control
optran 1 1 1 1n 1u 0
run

* ==============================================================================
* Worst terminal pair
* ==============================================================================
* Every pair is max |v(gate) - v(other)| over the run. A pair that cannot be
* read stops the deck with an error, so no figure is printed for it.

let worst = 0
set worstname = none
let stress = 0

* ------------------------------------------------------------------------------
* Boosters, one a line
* ------------------------------------------------------------------------------

foreach l vcma vcm2 vcm4 d4h d4l d2h d2l d1h d1l d1b p1 p1r
  set b = xmdac.xb{$l}
  set input = $l
  set line = xmdac.{$l}h

  * P1 also drives the output-reset booster, whose line is P1R
  strcmp r $l p1r
  if $r = 0
    set input = p1
    set line = xmdac.p1r
  end
  let gin  = v($input)
  let ginb = v({$input}b)
  let gout = v($line)

  let stress = vecmax(abs(gin - v({$b}.inbd)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmpi
  end
  let stress = vecmax(abs(gin - v(vdd)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmpi
  end
  let stress = vecmax(abs(gin))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmni
  end
  let stress = vecmax(abs(ginb - v({$b}.bot)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn1
  end
  let stress = vecmax(abs(ginb))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn1
  end
  let stress = vecmax(abs(v({$b}.inbd) - v({$b}.bot)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn1d
  end
  let stress = vecmax(abs(v({$b}.inbd)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn1d
  end
  let stress = vecmax(abs(gout - v({$b}.top)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmp1
  end
  let stress = vecmax(abs(gout - v(vdd)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmp1
  end
  let stress = vecmax(abs(gin - v({$b}.y)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmp3
  end
  let stress = vecmax(abs(gin - v({$b}.bot)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn5
  end
  let stress = vecmax(abs(v({$b}.y) - gout))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmp2
  end
  let stress = vecmax(abs(v({$b}.y) - v({$b}.top)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmp2
  end
  let stress = vecmax(abs(gout - v(vcm)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn4
  end
  let stress = vecmax(abs(gout - v({$b}.bot)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn4
  end
  let stress = vecmax(abs(v(vdd) - gout))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn2
  end
  let stress = vecmax(abs(v(vdd) - v({$b}.mid)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn2
  end
  let stress = vecmax(abs(ginb - v({$b}.mid)))
  if stress > worst
    let worst = stress
    set worstname = {$b}.xmn3
  end
end

* ------------------------------------------------------------------------------
* Switches on the boosted lines
* ------------------------------------------------------------------------------

foreach l vcma vcm2 vcm4 d4h d4l d2h d2l d1h d1l d1b p1 p1r
  set nodes = ( t10 t6 )
  set line = xmdac.{$l}h
  strcmp r $l vcma
  if $r = 0
    set nodes = ( vcm xmdac.b1ap xmdac.b1bp xmdac.b1am xmdac.b1bm )
  end
  strcmp r $l vcm2
  if $r = 0
    set nodes = ( vcm xmdac.b2p xmdac.b2m )
  end
  strcmp r $l vcm4
  if $r = 0
    set nodes = ( vcm xmdac.b4p xmdac.b4m )
  end
  strcmp r $l d4h
  if $r = 0
    set nodes = ( t10 t6 xmdac.b4p xmdac.b4m )
  end
  strcmp r $l d4l
  if $r = 0
    set nodes = ( t10 t6 xmdac.b4p xmdac.b4m )
  end
  strcmp r $l d2h
  if $r = 0
    set nodes = ( t10 t6 xmdac.b2p xmdac.b2m )
  end
  strcmp r $l d2l
  if $r = 0
    set nodes = ( t10 t6 xmdac.b2p xmdac.b2m )
  end
  strcmp r $l d1h
  if $r = 0
    set nodes = ( t10 t6 xmdac.b1ap xmdac.b1am )
  end
  strcmp r $l d1l
  if $r = 0
    set nodes = ( t10 t6 xmdac.b1ap xmdac.b1am )
  end
  strcmp r $l d1b
  if $r = 0
    set nodes = ( t10 t6 xmdac.b1bp xmdac.b1bm )
  end
  strcmp r $l p1
  if $r = 0
    set nodes = ( xmdac.xota.d1p xmdac.xota.d1m xmdac.xota.gp xmdac.xota.gm )
  end
  strcmp r $l p1r
  if $r = 0
    set nodes = ( vcm vop vom )
    set line = xmdac.p1r
  end

  let gout = v($line)
  foreach n $nodes
    let stress = vecmax(abs(gout - v($n)))
    if stress > worst
      let worst = stress
      set worstname = switch.$line.$n
    end
  end
end

* ------------------------------------------------------------------------------
* Input bootstraps
* ------------------------------------------------------------------------------

foreach u a b 2 4
  foreach side p m
    set b   = xmdac.xin{$u}_{$side}
    set en  = in{$u}
    set drn = xmdac.b{$u}{$side}
    set src = vinp
    strcmp r $side m
    if $r = 0
      set src = vinn
    end
    strcmp r $u a
    if $r = 0
      set en  = ina
      set drn = xmdac.b1a{$side}
    end
    strcmp r $u b
    if $r = 0
      set en  = ina
      set drn = xmdac.b1b{$side}
    end
    let gen  = v($en)
    let genb = v({$en}b)
    let gsrc = v($src)
    let gdrn = v($drn)
    let gg = v({$b}.g)

    let stress = vecmax(abs(gg - gsrc))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmsw
    end
    let stress = vecmax(abs(gg - gdrn))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmsw
    end
    let stress = vecmax(abs(genb - v({$b}.cb)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xma
    end
    let stress = vecmax(abs(genb))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xma
    end
    let stress = vecmax(abs(gg - v({$b}.ct)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmb
    end
    let stress = vecmax(abs(gg - v(vdd)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmb
    end
    let stress = vecmax(abs(v(vdd) - gg))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmd
    end
    let stress = vecmax(abs(v(vdd) - v({$b}.gd)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmd
    end
    let stress = vecmax(abs(genb - v({$b}.gd)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmc
    end
    let stress = vecmax(abs(gg - v({$b}.cb)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xme
    end
    let stress = vecmax(abs(v({$b}.y) - gg))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmf
    end
    let stress = vecmax(abs(v({$b}.y) - v({$b}.ct)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmf
    end
    let stress = vecmax(abs(gen - v({$b}.y)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmg
    end
    let stress = vecmax(abs(gen - v({$b}.cb)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmg
    end
    let stress = vecmax(abs(gen - v(vdd)))
    if stress > worst
      let worst = stress
      set worstname = {$b}.xmh
    end
  end
end

* rating is the corner's own supply
let rating = vecmax(v(vdd_s))
let worst_overstress_mv = 1e3*(worst - rating)
echo "worst_overstress_mv = $&worst_overstress_mv"
echo "worst_device: $worstname"
.endc
.end
