* crux-quadrant pump noise at the lock point: output current noise with both switches on, and with both off
.include header.spice
.include cells.spice

.param vcontrol=0.35 vringbias=0.35

* SUPPLY, BIAS AND NOISE INPUT
vsupply vdd 0 {vdd}
ibiason vdd ibiason 10u
ibiasoff vdd ibiasoff 10u
vpreset preset 0 0
vkick kick 0 0
vinput input 0 dc 0 ac 1
rinput input 0 1k

* PUMP WITH BOTH SWITCHES ON
* In lock both switches conduct only for the reset overlap of each reference cycle.
xv2ion vcontrol_on ibiason preset kick vringon itailon vdd 0 v2i
vringon vringon 0 {vringbias}
vcon vcontrol_on 0 {vcontrol}
xcpon vdd 0 vdd 0 itailon pumpon vdd 0 cp
vpumpon pumpon 0 {vcontrol}
hon senseon 0 vpumpon 1

* PUMP WITH BOTH SWITCHES OFF
xv2ioff vcontrol_off ibiasoff preset kick vringoff itailoff vdd 0 v2i
vringoff vringoff 0 {vringbias}
vcoff vcontrol_off 0 {vcontrol}
xcpoff 0 vdd 0 vdd itailoff pumpoff vdd 0 cp
vpumpoff pumpoff 0 {vcontrol}
hoff senseoff 0 vpumpoff 1

.options klu=0
.control
noise v(senseon) vinput dec 10 1k 1g
wrdata pump_noise_on.txt noise1.onoise_spectrum
noise v(senseoff) vinput dec 10 1k 1g
wrdata pump_noise_off.txt noise3.onoise_spectrum
rusage time
.endc
.end
