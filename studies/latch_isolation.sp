Lestrel master isolation in regeneration

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice
vtransparent transparent 0 0
vinp_source vinp_s 0 pulse(0.3 0.6 0.5n 100p 100p {period - 100p} {2*period})
vinn_source vinn_s 0 pulse(0.6 0.3 0.5n 100p 100p {period - 100p} {2*period})
rinp vinp_s vinp 500
rinn vinn_s vinn 500
.options klu
.save v(xcore.lclk) v(xcore.lclkb) v(xcore.xslice4.master_tail) v(xcore.xslice4.master_track) v(xcore.xslice4.master_hold)
.save @m.xcore.xslice4.x131.msky130_fd_pr__pfet_01v8[id] @m.xcore.xslice4.x32.msky130_fd_pr__pfet_01v8[id]
.tran 5p {6*period} 0 10p
.control
run
meas tran itrack_hold avg @m.xcore.xslice4.x131.msky130_fd_pr__pfet_01v8[id] from=18.5n to=19.5n
meas tran ihold_hold avg @m.xcore.xslice4.x32.msky130_fd_pr__pfet_01v8[id] from=18.5n to=19.5n
meas tran itrack_track avg @m.xcore.xslice4.x131.msky130_fd_pr__pfet_01v8[id] from=16n to=17n
meas tran ihold_track avg @m.xcore.xslice4.x32.msky130_fd_pr__pfet_01v8[id] from=16n to=17n
meas tran lclk_high avg v(xcore.lclk) from=18.5n to=19.5n
meas tran tail_in_hold avg v(xcore.xslice4.master_tail) from=18.5n to=19.5n
.endc
.end
