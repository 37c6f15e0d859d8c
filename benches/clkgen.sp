clkgen non-overlap and clean phases through power-down

.param period=31.25n

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
* The CLK pin also drives the logic's clock gate (A of a nor2_1 and an and2_2).
cclk_logic clk 0 6f

* POWER-DOWN
* PD falls while CLK is high, rises while it is low, then falls 0.6 ns before
* and rises 0.2 ns after a falling CLK edge.
vpd pd_src 0 pwl(0 {vdd} 100.3n {vdd} 100.4n 0 400n 0 400.1n {vdd}
+ 515n {vdd} 515.1n 0 703.3n 0 703.4n {vdd})
rpd pd_src pd 50

* DEVICE UNDER TEST
xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* LOADS
* The gates on each phase in integ1, integ2, both OTAs' CMFB, the DAC logic,
* trim_replica and the comparator, at 2.5 fF/um of width, and 30 fF of wiring.
cp1 p1 0 120f  $ 35 um
cp1b p1b 0 55f  $ 9.5 um
cp1d p1d 0 290f  $ 105 um
cp1db p1db 0 560f  $ 210 um
cp2 p2 0 140f  $ 44 um
cp2b p2b 0 55f  $ 9.2 um
cp2d p2d 0 115f  $ 33 um
cp2db p2db 0 115f  $ 34 um

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd p1 p1b p1d p1db p2 p2b p2d p2db
tran 10p 800n 0 50p

meas tran supply avg v(vdd) from=10n to=20n
let half = supply/2
let low = supply/10
let high = supply - low
let t = 31.25n

* PHASES, ALL ACTIVE HIGH
let phase_1 = v(p1)
let phase_2 = v(p2)
let delayed_1 = v(p1d)
let delayed_2 = v(p2d)
let phaseb_1 = supply - v(p1b)
let phaseb_2 = supply - v(p2b)
let delayedb_1 = supply - v(p1db)
let delayedb_2 = supply - v(p2db)

* GAPS
* Every CLK edge hands one phase over to the other. A hand-over counts only
* where the ending phase is on 3 ns before the edge and the starting one 8 ns
* after it, so power-down windows are skipped and no meas can fail. Half the
* supply is at or below the threshold of every switch, the NMOS top plates at
* VCMI included, so the gap there is free of charge sharing. The last two
* pairs are the delayed phase and its complement against the next phase,
* whose NMOS top-plate switches share Cs1 with the input and DAC switches.
set enders = ( phase delayed phaseb delayedb delayed delayedb )
set starters = ( phase delayed phaseb delayedb phase phase )
let smallest = t
let smallest_delayed = t
let gaps = 0
let m = 1
while m lt 50
  let edge = m*t/2 + 50p
  let before = edge - 3n
  let after = edge + 8n
  set ending = 1
  set starting = 2
  if m eq 2*floor(m/2)
    set ending = 2
    set starting = 1
  end
  foreach pair 1 2 3 4 5 6
    set from = $enders[$pair]
    set to = $starters[$pair]
    meas tran on_before find {$from}_{$ending} at=$&before
    meas tran on_after find {$to}_{$starting} at=$&after
    if on_before gt half and on_after gt half
      meas tran off_at when {$from}_{$ending}=$&half fall=1 td=$&before
      meas tran on_at when {$to}_{$starting}=$&half rise=1 td=$&before
      let gap = on_at - off_at
      if $pair le 4
        if gap lt smallest
          let smallest = gap
        end
        let gaps = gaps + 1
      else
        if gap lt smallest_delayed
          let smallest_delayed = gap
        end
      end
    end
  end
  let m = m + 1
end

* A clock that never ran leaves both figures unprinted.
let nonoverlap_ns = smallest/1n
let delayed_gap_ns = smallest_delayed/1n
echo "handovers = $&gaps"
if gaps gt 0
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "delayed_gap_ns = $&delayed_gap_ns"
end

* GLITCHES
* Each clock is cut into a window that holds one whole pulse of a phase. In
* each window the time above half the supply is integrated and the peak is
* taken. A pulse shorter than 13 ns, a peak between 10 % and 90 % of the
* supply, a pulse while PD holds the clock and a missing pulse while it runs
* are glitches. The operating point can leave the synchroniser running, so the
* first clock, before PD is taken, is left out. PD changes 0.6 ns before and
* 0.2 ns after a falling CLK edge may be taken at that edge or the next, so
* those two windows of each phase may hold a full pulse or none.
let glitches = 0
foreach group phase delayed phaseb delayedb
  foreach number 1 2
    let above = {$group}_{$number} gt half
    let shift = -0.25
    let first = 4
    if $number eq 2
      let shift = 0.25
      let first = 3
    end
    let k = 1
    while k lt 25
      let from = (k + shift)*t
      let to = (k + shift + 1)*t
      meas tran on_time integ above from=$&from to=$&to
      meas tran peak max {$group}_{$number} from=$&from to=$&to
      let running = (k ge first and k le first + 9) or (k ge first + 14 and k le first + 18)
      let either = k eq first + 13 or k eq first + 19
      let pulse = on_time gt 10p
      if pulse and on_time lt 13n
        let glitches = glitches + 1
      end
      if peak gt low and peak lt high
        let glitches = glitches + 1
      end
      if (pulse ne running) and not either
        let glitches = glitches + 1
      end
      let k = k + 1
    end
  end
end
echo "clock_glitches = $&glitches"
.endc

.end
