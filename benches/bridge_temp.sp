bridge_temp: the bridge alone over temperature (Rt span at the corner's res corner)
* DR-18: ip/bridge.spice by itself, so that its transresistance's drift is seen apart from the
* loop. The replica's current reaches the bridge through the replica buffer's cascode output
* (tens of MOhm against the bridge's 88 kOhm), so the bench drives it with a current: 4.0 uA
* (the lock's Io at tt) from a source into a and out of b. One connection holds the floating
* bridge's level: b at 0.71 V (as in the loop, vcm less half the drop) through 1 kOhm; it
* carries no current. The poly models have no voltage coefficient, so the level only sets
* the res_high_po body's parasitic capacitance (vss at 0 V), which carries no DC.
* For T = -40, -15, 10, 27, 50, 80, 105 C: option temp=T, op, Rt = v(m1,m2)/Io.
* Prints rt_kohm_tm40 .. rt_kohm_t105 and rt_span_pct = (max - min)/mean over the seven, in %.
* Every plot is destroyed before each op, so a temperature whose op fails leaves no value
* (not the previous one) and the deck quits with an error rather than a span of six.
* The corner sets the res corner: tt (typical), ss_1v62_m40 (high), ff_1v98_105 (low).
.include ../ip/bridge.spice

iio b a dc 4u
vlev lev 0 0.71
rlev lev b 1k
xbr a b m1 m2 0 bridge

.control
set num_threads=1
set rtl = ( )
foreach t -40 -15 10 27 50 80 105
  destroy all
  option temp=$t
  op
  let rt = (v(m1)-v(m2))/4e-6
  set rtl = ( $rtl "$&rt" )
end
let n = 0
let rmax = 0
let rmin = 1e12
let rsum = 0
foreach r $rtl
  let n = n + 1
  let rmax = (rmax + $r + abs(rmax - $r))/2
  let rmin = (rmin + $r - abs(rmin - $r))/2
  let rsum = rsum + $r
end
if n < 7
  echo "bridge_temp: a temperature has no value"
  quit 1
end
set rt_names = ( rt_kohm_tm40 rt_kohm_tm15 rt_kohm_t10 rt_kohm_t27 rt_kohm_t50 rt_kohm_t80 rt_kohm_t105 )
let k = 0
foreach r $rtl
  let k = k + 1
  let rk = $r/1000
  echo "$rt_names[$&k] = $&rk"
end
let rt_span_pct = 100*(rmax-rmin)/(rsum/n)
print rt_span_pct
.endc
.end
