ota1 loop gain in the integrating phase

* T/Cs1 = 31.25 ns / 0.8 pF
.param rsum=39k

* DEVICE UNDER TEST
Xbias iref trim0 trim1 trim2 trim3 pd vbp_tail1 vbp_tail2 vbp_cas vbn_cas vbn_cm vcmi vdd 0 bias
Xota gatep gaten outp outn vbp_tail1 vbp_cas vbn_cas vbn_cm vcm p1 p1b p2 p2b vdd_ota 0 ota1
Cota2 vbp_tail2 0 2p  $ gates of the tail and sources of ota2

* INTEGRATING-PHASE NETWORK
Xcip sumn outp cap_cmim w=46.15u l=46.15u
Xcin sump outn cap_cmim w=46.15u l=46.15u
Cbcip outp 0 320f
Cbcin outn 0 320f
Xcsp sump botp cap_cmim w=23.04u l=23.04u
Xcsn sumn botn cap_cmim w=23.04u l=23.04u
Cbcsp botp 0 80f
Cbcsn botn 0 80f
Xnsp vcmi outp cap_cmim w=11.5u l=11.5u
Xnsn vcmi outn cap_cmim w=11.5u l=11.5u
Cbnsp outp 0 20f
Cbnsn outn 0 20f
Cwsp sump 0 5f
Cwsn sumn 0 5f
Cwop outp 0 10f
Cwon outn 0 10f

* OTA1'S OWN PLATES AND WIRES
* The drawn core brings these from extraction, so the schematic of ota1 has none.
Cccp outp 0 10f
Cccn outn 0 10f
Ccrp xota.crbp 0 5f
Ccrn xota.crbn 0 5f
Cwop2 outp 0 5f
Cwon2 outn 0 5f
Cwfp xota.foldp 0 3f
Cwfn xota.foldn 0 3f

.include $ROOT/benches/ota_loop.inc
.end
