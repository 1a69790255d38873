Pixel wake-up, ready and power-down again
.include ../cells/thz_pixel.sp
.include bench_sources.sp

* The whole pixel starts in power-down, where most nodes hang on off devices.
* Its operating point at ss_cold needs more DC iterations. With the input
* clamps, ngspice's default gmin let gmin stepping, source stepping and the
* transient fallback all fail there, while the configuration's gmin
* converged.
.option itl1=1000

* pd falls 2 ns after a rising clock edge. The clock gate holds clk_seq high
* in power-down, so the synchroniser first samples one full period later,
* which is the slowest release phase. pd rises again 41 us after release,
* once the output has been judged at 40 us.
.param trel=5.002u tsleep={trel+41u} tstep=50n
.csparam tstop={trel+61.5u}
.csparam tstep={tstep}

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xibias ibias_src 0 bench_ibias
vmeas_ibias ibias_src ibias 0

* PIXEL
xpix vdda vddd 0 rf_p rf_n vgb ibias pd clk ready outp outn thz_pixel
xantenna rf_p rf_n vgb bench_antenna emf=0
cload_p outp 0 1p
cload_n outn 0 1p
cload_ready ready 0 1p

* CLOCK AND POWER-DOWN
vclk clk_drive 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
rclk clk_drive clk 1k

* Breakpoints at the clock's edges and after both pd edges, connected to
* nothing, keep the first steps into each change short.
xbreakpoints clock_breaks release_breaks sleep_breaks release_train sleep_train bench_breakpoints trel={trel} tsleep={tsleep}

vpd pd_drive 0 pwl(0 {vddd} {trel} {vddd} {trel+1n} 0 {tsleep} 0 {tsleep+1n} {vddd})
rpd pd_drive pd 1k

.control
set num_threads=1
save v(pd) v(outp) v(outn) v(vdda) v(vddd) v(xpix.vddd_sw) i(vvdda) i(vvddd) i(vmeas_ibias) v(ready)
tran $&tstep $&tstop 0 $&tstep
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vddd_sw = v(xpix.vddd_sw)
let i_vdda = -i(vvdda)
let i_vddd = -i(vvddd)
let i_ibias = i(vmeas_ibias)
set wr_singlescale
set wr_vecnames
wrdata wakeup_tran.txt pd vout vcm vdda vddd vddd_sw i_vdda i_vddd i_ibias ready
.endc
.end
