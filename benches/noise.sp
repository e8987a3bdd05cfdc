* Lizard-Ohm noise: output noise 1 to 100 kHz over 10 MOhm at 100 pA DC
.param idc=100p
.include operating_point.spice
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc} ac 1
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost 0 channel

.include op_aid.spice

.control
noise v(out) ipore dec 50 500 200k
setplot noise1
set wr_singlescale
wrdata noise.txt onoise_spectrum

* each device's share over the band, for the breakdown by block
noise v(out) ipore dec 20 1k 100k 1
setplot noise4
print all > noise_devices.txt
.endc
.end
