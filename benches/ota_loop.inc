.param trim_code=6
.param period=31.25n
.param dm=0 brk=1 rhold=1e10 vhold=0.5 cinj=1e-15 cforce=1e-15 null=0

* SUPPLY AND REFERENCES
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vota vdd vdd_ota 0
Iref 0 iref 10u
Riref iref 0 10meg
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
* Both input-capacitor bottom plates sit at 0.6 V to keep the loop symmetric.
Vref vref_src 0 0.6
Rrefp vref_src botp 10
Rrefn vref_src botn 10
Vpd pd_src 0 0
Rpd pd_src pd 50

* TRIM CODE
Vt0 t0_src 0 {vdd*(trim_code-2*floor(trim_code/2))}
Vt1 t1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vt2 t2_src 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vt3 t3_src 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Rt0 t0_src trim0 50
Rt1 t1_src trim1 50
Rt2 t2_src trim2 50
Rt3 t3_src trim3 50

* CLOCKS
* Phase 2 is high at time zero, so every operating point sits in the integrating phase.
Vp2 p2_src 0 pulse({vdd} 0 14.5n 100p 100p 16.55n {period})
Vp2b p2b_src 0 pulse(0 {vdd} 14.5n 100p 100p 16.55n {period})
Vp1 p1_src 0 pulse(0 {vdd} 15.5n 100p 100p 14.4n {period})
Vp1b p1b_src 0 pulse({vdd} 0 15.5n 100p 100p 14.4n {period})
Rp2 p2_src p2 50
Rp2b p2b_src p2b 50
Rp1 p1_src p1 50
Rp1b p1b_src p1b 50

* LOOP PROBES
* Differential injection between each summing node and its gate, voltage (brk=1) then current (brk=0).
Vprbp sump gatep dc 0 ac {dm*brk}
Vprbn sumn gaten dc 0 ac {-dm*brk}
Iprbp 0 gatep dc 0 ac {dm*(1-brk)}
Iprbn 0 gaten dc 0 ac {-dm*(1-brk)}

* OPERATING-POINT HOLDS
* The summing nodes and the CMFB node have no DC path, so bench inductors hold them for the AC.
* The holds stay open (rhold = 1e10) in the transient, because a 1e6 H inductor left in
* circuit stalled the time step. There the deck's rsum stands for its input capacitors switched to VCMI.
Rsump sump vcmi {rsum}
Rsumn sumn vcmi {rsum}
Lsump sump sump_hold 10
Lsumn sumn sumn_hold 10
Rsumph sump_hold sump_ref {rhold}
Rsumnh sumn_hold sumn_ref {rhold}

* OFFSET NULL
* A mismatch sample's input offset times the DC gain would pull the held outputs
* hundreds of mV apart, so the held summing nodes follow the output difference.
Esumpr sump_ref vcmi outn outp {null/2}
Esumnr sumn_ref vcmi outp outn {null/2}
Lcmfb xota.cmfb cmfb_hold 10
Rcmfb cmfb_hold cmfb_src {rhold}
Vcmfb cmfb_src 0 {vhold}

* COMMON-MODE LOOP DRIVES
* The last AC run also drives the gates differentially, for gm into shorted outputs.
Ccmfb xota.cmfb cmfb_ac {cinj}
Vcmfbac cmfb_ac 0 dc 0 ac 1
Cfop outp fop {cforce}
Cfon outn fon {cforce}
Vfop fop 0 dc 0 ac 1
Vfon fon 0 dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1

* CLOCKED TRANSIENT
* It starts from zero (uic), because the operating point at full supply failed
* at ss_cold; 32 clocks set the bias and the CMFB node before the sample.
save v(outp) v(outn) v(xota.cmfb) i(vdd) i(vota)
* A 0.5 ns ceiling gave every figure of ota1_loop at ss_cold to its printed digit in half the time.
tran 0.5n 1000n uic
let tsample = 31*31.25e-9 + 14.3e-9
meas tran vcmfb find v(xota.cmfb) at=tsample
meas tran voutp find v(outp) at=tsample
meas tran voutn find v(outn) at=tsample
meas tran idd_avg avg i(vdd) from=27*31.25e-9 to=31*31.25e-9
meas tran iota_avg avg i(vota) from=27*31.25e-9 to=31*31.25e-9
let vocm_tran = (voutp + voutn)/2
let idd_ua = -idd_avg*1e6
let iota_ua = iota_avg*1e6
print idd_ua iota_ua vocm_tran
set tran_plot = $curplot

* HELD OPERATING POINT
* The output common mode moves by hundreds of mV per mV on the CMFB node, so the held value
* gets two secant steps until the operating point has the output common mode of the transient.
alterparam rhold=1m
alterparam rsum=1e15
alterparam null=1
alterparam vhold=$&vcmfb
reset
op
let vocm_first = (v(outp) + v(outn))/2
let vstep = {$tran_plot}.vcmfb + 50u
set first_plot = $curplot
alterparam vhold=$&vstep
reset
op
let slope = ((v(outp) + v(outn))/2 - {$first_plot}.vocm_first)/50u
let vnext = {$tran_plot}.vcmfb + ({$tran_plot}.vocm_tran - {$first_plot}.vocm_first)/slope
set step_plot = $curplot
alterparam vhold=$&vnext
reset
op
let vlast = {$step_plot}.vnext + ({$tran_plot}.vocm_tran - (v(outp) + v(outn))/2)/{$step_plot}.slope
alterparam vhold=$&vlast
alterparam dm=1
alterparam brk=1
reset
op
let vocm = (v(outp) + v(outn))/2
let vcmi = v(vcmi)
let vbp_tail = v(vbp_tail1)
let vbp_cas = v(vbp_cas)
let vbn_cas = v(vbn_cas)
let vbn_cm = v(vbn_cm)
let vcmfb_held = v(xota.cmfb)
print vocm vcmi vbp_tail vbp_cas vbn_cas vbn_cm vcmfb_held

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
* T = (V1 - I2)/(1 + I2 - V1) is exact while nothing returns from the gate to the summing node.
ac dec 40 100k 10g
let vinj = v(gatep)
let ota_gain = mag((v(outp) - v(outn))/(v(gatep) - v(gaten)))
* ota2's wide pair feeds the gate signal forward to the output, so its gain levels out
* just above 1 at GHz. The unity-gain frequency is printed only where the gain falls through 1.
meas ac gain_floor min ota_gain
if gain_floor < 1
  meas ac ugf when ota_gain=1 fall=1
  let ugf_mhz = ugf/1e6
  print ugf_mhz
end
set voltage_plot = $curplot
alterparam brk=0
reset
ac dec 40 100k 10g
let iinj = i(vprbp)
let loop_dm = ({$voltage_plot}.vinj - iinj)/(1 + iinj - {$voltage_plot}.vinj)
let loop_dm_mag = mag(loop_dm)
let loop_dm_ph = 180/pi*cph(loop_dm)
meas ac ugf_dm when loop_dm_mag=1 fall=1
meas ac phase_dm find loop_dm_ph when loop_dm_mag=1 fall=1
let pm_dm_deg = 180 + phase_dm
let ugf_dm_mhz = ugf_dm/1e6
print pm_dm_deg ugf_dm_mhz

* GAIN AND NOISE IN THE INTEGRATING PHASE
* The noise is referred to the probe in series with the P gate, so the input
* spectrum is the OTA's own. The gain at 1 MHz corrects the closed loop's
* noise gain for the OTA's finite gain.
setplot $voltage_plot
meas ac gain_1mhz find ota_gain at=1e6
print gain_1mhz
alterparam brk=1
reset
ac lin 1 1k 1k
let gain_db = db(mag((v(outp) - v(outn))/(v(gatep) - v(gaten))))
print gain_db
noise v(outp,outn) vprbp dec 10 100 10g
let noise_out_uv = onoise_total*1e6
print noise_out_uv
setplot previous
set wr_singlescale
set wr_vecnames
wrdata ota_noise.dat inoise_spectrum onoise_spectrum

* COMMON-MODE LOOP, CMFB NODE DRIVEN THEN OUTPUTS DRIVEN
* The CMFB node cannot be split from outside the OTA, so the loop gain is the product of two runs.
* The forward run loads each output with its whole sense capacitor, so it reads slightly low.
alterparam dm=0
alterparam cinj=1
reset
ac dec 40 100k 10g
let forward_cm = (v(outp) + v(outn))/2/v(xota.cmfb)
set forward_plot = $curplot
alterparam cinj=1e-15
alterparam cforce=1
alterparam dm=1
alterparam brk=1
reset
ac dec 40 100k 10g
let return_cm = v(xota.cmfb)/((v(outp) + v(outn))/2)
let loop_cm = -{$forward_plot}.forward_cm*return_cm
let loop_cm_mag = mag(loop_cm)
let loop_cm_ph = 180/pi*cph(loop_cm)
meas ac ugf_cm when loop_cm_mag=1 fall=1
meas ac phase_cm find loop_cm_ph when loop_cm_mag=1 fall=1
let pm_cm_deg = 180 + phase_cm
let ugf_cm_mhz = ugf_cm/1e6
let gm_vec = mag(i(vfop) - i(vfon))/mag(v(gatep) - v(gaten))
meas ac gm find gm_vec at=1e6
let gm_ms = gm*1e3
print pm_cm_deg ugf_cm_mhz gm_ms
.endc
