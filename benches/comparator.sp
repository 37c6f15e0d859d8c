comparator decisions at 1 mV and input offset

.param period=31.25n
.param cm=0.6
.param pattern=1 shift=0
.param small={0.5m*pattern} large={0.2*pattern}
.param cmp={cm+shift/2} cmn={cm-shift/2}

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* CLOCK
* A phase-1 pulse of 14.5 ns, first edge at 5 ns.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 14.4n {period})
rclk clk_src clk 50

* INPUT
* Differential input per clock: +1m -1m +1m -1m +400m -1m +1m -400m +1m -1m,
* changed while the latch is in reset. The cases after 400 mV show any memory.
* The offset search sets pattern to 0 and moves shift alone.
vinp inp_src 0 pwl(0 {cmp+small}
+ 25.00n {cmp+small} 25.10n {cmp-small} 56.25n {cmp-small} 56.35n {cmp+small}
+ 87.50n {cmp+small} 87.60n {cmp-small} 118.75n {cmp-small} 118.85n {cmp+large}
+ 150.00n {cmp+large} 150.10n {cmp-small} 181.25n {cmp-small} 181.35n {cmp+small}
+ 212.50n {cmp+small} 212.60n {cmp-large} 243.75n {cmp-large} 243.85n {cmp+small}
+ 275.00n {cmp+small} 275.10n {cmp-small})
vinn inn_src 0 pwl(0 {cmn-small}
+ 25.00n {cmn-small} 25.10n {cmn+small} 56.25n {cmn+small} 56.35n {cmn-small}
+ 87.50n {cmn-small} 87.60n {cmn+small} 118.75n {cmn+small} 118.85n {cmn-large}
+ 150.00n {cmn-large} 150.10n {cmn+small} 181.25n {cmn+small} 181.35n {cmn-small}
+ 212.50n {cmn-small} 212.60n {cmn+large} 243.75n {cmn+large} 243.85n {cmn-small}
+ 275.00n {cmn-small} 275.10n {cmn+small})
rinp inp_src inp 200
rinn inn_src inn 200
cinp inp 0 50f
cinn inn 0 50f

* DEVICE UNDER TEST
xcmp inp inn clk q qb vdd 0 comparator

* LOADS
* DAC switch logic, sd_ctrl and wiring.
cq q 0 20f
cqb qb 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd q qb
tran 10p 320n

meas tran supply avg v(vdd) from=1n to=4n
let half = supply/2
let t = 31.25n
let sign = vector(10)
let sign[0] = 1
let sign[1] = -1
let sign[2] = 1
let sign[3] = -1
let sign[4] = 2
let sign[5] = -1
let sign[6] = 1
let sign[7] = -2
let sign[8] = 1
let sign[9] = -1

* DECISIONS
* q and qb are read at the end of phase 1, where the StrongARM has decided,
* and again at the end of phase 2, after its reset, where the DAC switches and
* sd_ctrl have used the SR latch's copy.
let wrong = 0
let k = 0
while k lt 10
  let t_decided = 5n + k*t + 14.05n
  let t_held = 5n + (k + 1)*t - 0.35n
  meas tran q_decided find v(q) at=$&t_decided
  meas tran qb_decided find v(qb) at=$&t_decided
  meas tran q_held find v(q) at=$&t_held
  meas tran qb_held find v(qb) at=$&t_held
  let right = sign[k] gt 0
  if (q_decided gt half) ne right or (qb_decided lt half) ne right
    let wrong = wrong + 1
  else
    if (q_held gt half) ne right or (qb_held lt half) ne right
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"

* OFFSET SEARCH
* Bisection on the differential input over +-80 mV, two clocks a trial so
* that the second decision does not depend on the operating point's latch
* state. The offset is the input at which q rises, resolved to 20 uV in 13
* steps. Each trial is a new plot, so the search state is kept in variables.
set level = "$&half"
set below = -80m
set above = 80m
set bracketed = 1
foreach limit -80m 80m
  alterparam pattern=0
  alterparam shift=$limit
  reset
  tran 10p 52n
  meas tran q_trial find v(q) at=50.3n
  if (q_trial gt $level) ne ($limit gt 0)
    set bracketed = 0
  end
end
repeat 13
  let middle = ($below + $above)/2
  set middle = "$&middle"
  alterparam shift=$middle
  reset
  tran 10p 52n
  meas tran q_trial find v(q) at=50.3n
  if q_trial gt $level
    set above = $middle
  else
    set below = $middle
  end
end
let offset_mv = abs($below + $above)/2/1m
let offset_signed_mv = ($below + $above)/2/1m
if $bracketed
  echo "offset_mv = $&offset_mv"
  echo "offset_signed_mv = $&offset_signed_mv"
else
  echo "offset beyond 80 mV, not printed"
end
.endc

.end
