* ------------------------------------------------------------------
* model_arbiters.inc  Arbiter offset and decision time sweep
* ------------------------------------------------------------------
* Every start tap rises together and every stop tap follows by one
* skew, so all 24 arbiters see the same skew in a run. The sweep gives
* each position's flip point and its decision time near and far from it.
* The list of skews, targets, is set ahead of this file.

.control
set noaskquit
save v(vdd) v(arm) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)
+ v(p0) v(p1) v(p2) v(p3)
+ v(q00) v(q01) v(q02) v(q03) v(q10) v(q11) v(q12) v(q13)
+ v(q20) v(q21) v(q22) v(q23) v(q30) v(q31) v(q32) v(q33)
+ v(q40) v(q41) v(q42) v(q43) v(q50) v(q51) v(q52) v(q53)

* align the tap drivers of each line to S0 and P0
tran 5p 2.5n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran ts when v(s0)=$half rise=1
meas tran tp when v(p0)=$half rise=1
foreach i 1 2 3 4 5
  meas tran tap when v(s$i)=$half rise=1
  let trim = ts - tap
  alterparam cs$i = $&trim
end
foreach j 1 2 3
  meas tran tap when v(p$j)=$half rise=1
  let trim = tp - tap
  alterparam cp$j = $&trim
end
let skew0 = tp - ts
set skew0 = "$&skew0"

* one run a skew, read just before ARM falls
echo "skew_ps i j q settle_ps" > arbiters.txt
foreach target $targets
  let shift = $target - $skew0
  alterparam skew1 = $&shift
  reset
  tran 5p 2.5n
  meas tran ts when v(s0)=$half rise=1
  meas tran tp when v(p0)=$half rise=1
  let skew_ps = (tp - ts)*1e12
  foreach i 0 1 2 3 4 5
    foreach j 0 1 2 3
      let qv = v(q$i$j)
      let qend = qv[length(qv) - 1]
      let decided = 0
      let settle_ps = -1
      if qend > $half
        let decided = 1
        meas tran tq when v(q$i$j)=$half rise=1
        let settle_ps = (tq - ts)*1e12
      end
      echo "$&skew_ps $i $j $&decided $&settle_ps" >> arbiters.txt
    end
  end
end
.endc
