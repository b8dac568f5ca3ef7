* ------------------------------------------------------------------
* model_bisect.inc  Transistor thresholds bracketed from the model
* ------------------------------------------------------------------
* Each threshold opens with a 2 ps bracket about the model's value. An
* end that decides the wrong way moves the bracket by 2 ps, until the
* low end reads 0 and the high end reads 1. A conversion stops 0.7 ns
* after the later of the two taps of the arbiter under test.

.control
set noaskquit
setplot const
compose posi values 2 0 1 2 3 1 2 3 4 2 3 4 5 3 4 5
compose posj values 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2
let half = supply/2
let t_start = t_clk0 + start_early
let pts = 0*vector(8)
let pts[2] = t_start
let pts[4] = t_start + t_edge
let pts[5] = supply
let pts[7] = supply
let i = 0
let j = 0
let low = 0
let high = 0
let low_known = 0
let high_known = 0
let trial = 0
let t_end = 0
let q_end = 0
let moves = 0
let shifts = 0
let runs = 0
save q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53

echo "k low_ps high_ps" > brackets.txt
let k = 1
while k < 16
  let i = posi[k]
  let j = posj[k]
  let low = centre[k] - 1p
  let high = centre[k] + 1p
  let low_known = 0
  let high_known = 0
  let shifts = 0
  while high_known = 0
    let trial = high
    if low_known = 0
      let trial = low
    end

    let t_end = t_start + tap_start[i] + 0.7n
    if trial + tap_stop[j] > tap_start[i]
      let t_end = t_start + trial + tap_stop[j] + 0.7n
    end
    let pts[6] = t_end + 1n
    alter @VSTART[pwl] = pts
    let pts[2] = t_start + trial
    let pts[4] = t_start + trial + t_edge
    alter @VSTOP[pwl] = pts
    let pts[2] = t_start
    let pts[4] = t_start + t_edge
    tran 5p $&t_end
    let runs = runs + 1
    let qv = v(q$&i$&j)
    let q_end = qv[length(qv)-1]

    if low_known = 0
      if q_end > half
        let high = low
        let low = low - 2p
        let shifts = shifts + 1
      else
        let low_known = 1
      end
    else
      if q_end > half
        let high_known = 1
      else
        let low = high
        let high = high + 2p
        let shifts = shifts + 1
      end
    end
    if shifts > 8
      echo "model bisection: no bracket for k = $&k"
      quit 1
    end
  end
  let moves = moves + shifts
  let low_ps = low*1e12
  let high_ps = high*1e12
  echo "$&k $&low_ps $&high_ps" >> brackets.txt
  let k = k + 1
end
echo "bisection runs $&runs, bracket moves $&moves"
.endc
