Drivane codes: every code seen at the encoder output
* ------------------------------------------------------------------
* codes.sp  Missing codes read at CODE
* ------------------------------------------------------------------

.include $ROOT/benches/tdc_bench.inc
.include $ROOT/benches/tdc_cosim.inc
.include $ROOT/benches/tdc_predict.inc

.control
setplot const
let step = 0
let centre = vector(16)
let seen = 0*vector(16)
let c = 0
let trials = 0
let phase = 0
let trial = 0
let low = 0
let high = 0
let allow = 0
let long = 0
let moving = 0

* ------------------------------------------------------------------
* One conversion at each predicted code centre
* ------------------------------------------------------------------
* A code that is not seen there gets a short bisection between its
* neighbours' centres, on whether the code read is below or above it.
* A bisection trial runs until every used arbiter has had 0.7 ns to
* decide. A centre lies half a step from every threshold, so its
* arbiters decide sooner: it runs for 0.5 ns, and its code must hold
* over the last 0.1 ns, or the centre is run again for 0.7 ns.

let step = (predicted[15] - predicted[1])/14
let centre[0] = predicted[1] - 0.5*step
let centre[15] = predicted[15] + 0.5*step
let c = 1
while c < 15
  let centre[c] = (predicted[c] + predicted[c + 1])/2
  let c = c + 1
end

echo "dt_ps code" > codes.txt
let c = 0
while c < 16
  if phase = 0
    let trial = centre[c]
  end
  if phase = 1
    let trial = (low + high)/2
  end

  let allow = 0.5n
  if phase = 1
    let allow = 0.7n
  end
  if long = 1
    let allow = 0.7n
  end
  let t_end = t_start + tap_start[5] + allow
  if trial + tap_stop[3] > tap_start[5]
    let t_end = t_start + trial + tap_stop[3] + allow
  end
  let t_check = t_end - 0.1n
  let pts[6] = t_end + 1n
  alter @VSTART[pwl] = pts
  let pts[2] = t_start + trial
  let pts[4] = t_start + trial + t_edge
  alter @VSTOP[pwl] = pts
  let pts[2] = t_start
  let pts[4] = t_start + t_edge
  tran 5p $&t_end
  let trials = trials + 1

  let code = 0
  let early = 0
  let bit = 0
  let weight = 1
  while bit < 4
    let level = v(code$&bit)
    if level[length(level)-1] > half
      let code = code + weight
    end
    meas tran level_early find v(code$&bit) at=$&t_check
    if level_early > half
      let early = early + weight
    end
    let weight = 2*weight
    let bit = bit + 1
  end

  * a centre whose code still moves is run again with the full allowance
  let moving = 0
  if early ne code
    if allow < 0.6n
      let moving = 1
    end
  end
  if moving = 1
    echo "code centre $&c: code still moving 0.1 ns before the end, run again"
    let long = 1
  else
    let long = 0
    let shown = trial*1e12
    echo "$&shown $&code" >> codes.txt
    let seen[code] = 1

    if phase = 1
      if code < c
        let low = trial
      end
      if code > c
        let high = trial
      end
      if high - low < 0.25p
        let phase = 2
      end
    end
    if phase = 0
      if seen[c] = 0
        let phase = 1
        let low = centre[c] - 0.5*step
        let high = centre[c] + 0.5*step
        if c > 0
          let low = centre[c - 1]
        end
        if c < 15
          let high = centre[c + 1]
        end
      end
    end
    if seen[c] = 1
      let phase = 2
    end
    if phase = 2
      let c = c + 1
      let phase = 0
    end
  end
end
echo "conversions = $&trials"
.endc

.end
