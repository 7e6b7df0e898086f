* ctle cascade response at every code and first stage compression, detector awake and asleep

.param vdd=1.8
.param common={0.72 * vdd}
.param small=0.02
.param large=0.7
.csparam supply={vdd}

.include ../analog/bias.sp
.include ../analog/ctle_stage.sp
.include ../analog/dfe_summer.sp
.include ../analog/detector.sp

* supplies, the ctle stages under test on their own
vsupply VDD 0 {vdd}
vctle ctlesupply 0 {vdd}

* bias from the bench reference
iref VDD iref 50u
vpdbias pdbias 0 0
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pdbias VDD 0 bias

* thermometer code lines, all low at first
vct1 ct1 0 0
vct2 ct2 0 0
vct3 ct3 0 0
vct4 ct4 0 0
vct5 ct5 0 0
vct6 ct6 0 0
vct7 ct7 0 0
vct8 ct8 0 0
vct9 ct9 0 0
vct10 ct10 0 0
vct11 ct11 0 0
vct12 ct12 0 0
vct13 ct13 0 0
vct14 ct14 0 0
vct15 ct15 0 0

* det_pd of both detectors, low in training and tracking, high in the data state
vdetpd det_pd 0 0

* small swing, 20 ns square through 50 ohm a side at 0.72 vdd, and the ac input
vsmallp sourcesmallp 0 dc {common} ac 0.5 pulse({common - small / 4} {common + small / 4} 0 0.5n 0.5n 9.5n 20n)
vsmalln sourcesmalln 0 dc {common} ac -0.5 pulse({common + small / 4} {common - small / 4} 0 0.5n 0.5n 9.5n 20n)
rsmallp sourcesmallp insmallp 50
rsmalln sourcesmalln insmalln 50
xfirstsmall insmallp insmalln midsmallp midsmalln ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15
+ vbn_ctle ctlesupply 0 ctle_stage
xsecondsmall midsmallp midsmalln outsmallp outsmalln ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ ct15 vbn_ctle ctlesupply 0 ctle_stage

* its loads, both summers and the whole detector with trim and thresholds at mid code
xsummerevensmall outsmallp outsmalln VDD 0 VDD 0 0 sumevensmallp sumevensmalln
+ vbn_sum itapevensmall itap2evensmall VDD 0 dfe_summer
xsummeroddsmall outsmallp outsmalln 0 VDD 0 VDD 0 sumoddsmallp sumoddsmalln
+ vbn_sum itapoddsmall itap2oddsmall VDD 0 dfe_summer
itapevensmall itapevensmall 0 50u
itap2evensmall itap2evensmall 0 30u
itapoddsmall itapoddsmall 0 50u
itap2oddsmall itap2oddsmall 0 30u
xdetectorsmall outsmallp outsmalln 0 0 0 0 0 0 0 VDD 0 0 0 0 0 0 0 VDD 0 0 0 0 0 0 0 VDD
+ 0 dethismall detlosmall 0 det_pd vbn_det VDD 0 detector
cwmidsmallp midsmallp 0 10f
cwmidsmalln midsmalln 0 10f
cwoutsmallp outsmallp 0 20f
cwoutsmalln outsmalln 0 20f

* test currents for the output impedance of each stage
iprobemid midsmallp midsmalln dc 0 ac 0
iprobeout outsmallp outsmalln dc 0 ac 0

* large swing, the same cascade and loads
vlargep sourcelargep 0 pulse({common - large / 4} {common + large / 4} 0 0.5n 0.5n 9.5n 20n)
vlargen sourcelargen 0 pulse({common + large / 4} {common - large / 4} 0 0.5n 0.5n 9.5n 20n)
rlargep sourcelargep inlargep 50
rlargen sourcelargen inlargen 50
xfirstlarge inlargep inlargen midlargep midlargen ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15
+ vbn_ctle VDD 0 ctle_stage
xsecondlarge midlargep midlargen outlargep outlargen ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ ct15 vbn_ctle VDD 0 ctle_stage
xsummerevenlarge outlargep outlargen VDD 0 VDD 0 0 sumevenlargep sumevenlargen
+ vbn_sum itapevenlarge itap2evenlarge VDD 0 dfe_summer
xsummeroddlarge outlargep outlargen 0 VDD 0 VDD 0 sumoddlargep sumoddlargen
+ vbn_sum itapoddlarge itap2oddlarge VDD 0 dfe_summer
itapevenlarge itapevenlarge 0 50u
itap2evenlarge itap2evenlarge 0 30u
itapoddlarge itapoddlarge 0 50u
itap2oddlarge itap2oddlarge 0 30u
xdetectorlarge outlargep outlargen 0 0 0 0 0 0 0 VDD 0 0 0 0 0 0 0 VDD 0 0 0 0 0 0 0 VDD
+ 0 dethilarge detlolarge 0 det_pd vbn_det VDD 0 detector
cwmidlargep midlargep 0 10f
cwmidlargen midlargen 0 10f
cwoutlargep outlargep 0 20f
cwoutlargen outlargen 0 20f

* every operating point of this deck needs gmin stepping, so the direct iterations are skipped
.option noopiter
.option klu

.control
set num_threads=1
save v(insmallp) v(insmalln) v(midsmallp) v(midsmalln) v(outsmallp) v(outsmalln) i(vctle) v(inlargep) v(inlargen) v(midlargep) v(midlargen)

* det_pd level of each state, as a fraction of the supply
let awake = 0
let asleep = 1
foreach state awake asleep
  let level = $state * supply
  alter vdetpd dc=$&level

  * common modes and ctle supply current at code 0
  op
  wrdata {$state}_op.txt v(midsmallp) v(outsmallp) i(vctle)

  * cascade response at every code, the first point standing for dc
  ac dec 40 1k 3g
  wrdata {$state}_ac0.txt v(outsmallp)-v(outsmalln) v(midsmallp)-v(midsmalln) v(insmallp)-v(insmalln)
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vct{$code} dc=$&supply
    ac dec 40 1k 3g
    wrdata {$state}_ac{$code}.txt v(outsmallp)-v(outsmalln) v(midsmallp)-v(midsmalln) v(insmallp)-v(insmalln)
  end
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vct{$code} dc=0
  end

  * output impedance of each stage at code 0
  alter vsmallp ac=0
  alter vsmalln ac=0
  alter iprobeout ac=1
  ac dec 40 10meg 20g
  wrdata {$state}_zout.txt v(outsmallp)-v(outsmalln)
  alter iprobeout ac=0
  alter iprobemid ac=1
  ac dec 40 10meg 20g
  wrdata {$state}_zmid.txt v(midsmallp)-v(midsmalln)
  alter iprobemid ac=0
  alter vsmallp ac=0.5
  alter vsmalln ac=-0.5

  * both swings at code 0 for four periods
  tran 20p 80n 0 200p
  wrdata {$state}_swing.txt v(insmallp)-v(insmalln) v(midsmallp)-v(midsmalln) v(inlargep)-v(inlargen) v(midlargep)-v(midlargen)
end
.endc

.end
