BEDSA ladder taps and interpolation weights
* ==============================================================================
* references.sp   ladder tap voltages and interpolator weights
* ==============================================================================

.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Ladder between 10 ohm references
* ------------------------------------------------------------------------------
vrefp   refp 0 0.8
rrefp   refp vrefp 10
vrefn   refn 0 0.4
rrefn   refn vrefn 10
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 bedsa_ladder

* ------------------------------------------------------------------------------
* Interpolator between two unequal preamplifier outputs
* ------------------------------------------------------------------------------
vap   ap 0 0.70
vbp   bp 0 0.50
vam   am 0 0.50
vbm   bm 0 0.70
xint  ap am bp bm mp mm 0 bedsa_interp

.control
set num_threads=1
op
let k = 1
while k le 15
  let tap = v(t$&k)
  echo "tap$&k = $&tap"
  let k = k + 1
end
let weight_p = (v(mp) - v(bp)) / (v(ap) - v(bp))
let weight_m = (v(mm) - v(bm)) / (v(am) - v(bm))
echo "interp_weight_p = $&weight_p"
echo "interp_weight_m = $&weight_m"
.endc
.end
