startup bench: bias chain settling after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp: PTAT and IOSC settling from a zero supply
* ----------------------------------------------------------------------------
* The bias chain as in the macro: ptat and ctat summed into the core's DAC
* diode, and the regulator taking IREG and feeding the rail to ctat and the
* core's ring. IOSC stays inside the core, so a replica of the ring's 1/4
* current source, its gate driven to that of the ring's input device, reads
* it as the ring's sources copy it. RUN comes 5 us after the ramp ends,
* drops for 1 us at 40 us and rises again. At 60 us the supply dips to 0.8 V
* for 10 us with RUN high; RUN comes from buffers on the same supply, so it
* dips with it as the wake-up gate's output would. The 1 ms ramp ends before
* its dip. benches/startup_post.tcl reads the waveforms.

.param tramp = 10u
.param trun  = {tramp + 5u}
.param tdip  = {tramp + 50u}
.param vdip  = 0.8

* supplies
vdd     vdd     0  pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+11u} {vdip} {tdip+12u} {vdd})
vdrv    vdrv    0  pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+11u} {vdip} {tdip+12u} {vdd})
vref_source vref_source 0 {vref}
rref    vref_source vref 5k

* run control and codes through kit buffers
vrun    run_a   0  pwl(0 0 {trun} 0 {trun+1n} {vdd} {trun+25u} {vdd} {trun+25u+1n} 0 {trun+26u} 0 {trun+26u+1n} {vdd})
vrunb   runb_a  0  pwl(0 0 {tramp} {vdd} {trun} {vdd} {trun+1n} 0 {trun+25u} 0 {trun+25u+1n} {vdd} {trun+26u} {vdd} {trun+26u+1n} 0)
vhigh   high_a  0  pwl(0 0 {tramp} {vdd})
xbuf_run   run_a  0 0 vdrv vdrv run   sky130_fd_sc_hd__buf_2
xbuf_runb  runb_a 0 0 vdrv vdrv runb  sky130_fd_sc_hd__buf_2
xbuf_trim4 high_a 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 0      0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 0      0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 0      0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 0      0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2
xbuf_freq5 high_a 0 0 vdrv vdrv freq5 sky130_fd_sc_hd__buf_2
xbuf_freq4 0      0 0 vdrv vdrv freq4 sky130_fd_sc_hd__buf_2
xbuf_freq3 0      0 0 vdrv vdrv freq3 sky130_fd_sc_hd__buf_2
xbuf_freq2 0      0 0 vdrv vdrv freq2 sky130_fd_sc_hd__buf_2
xbuf_freq1 0      0 0 vdrv vdrv freq1 sky130_fd_sc_hd__buf_2
xbuf_freq0 0      0 0 vdrv vdrv freq0 sky130_fd_sc_hd__buf_2

* bias chain
xptat      vdd 0 run runb trim4 trim3 trim2 trim1 trim0 iptat ireg ptat
xctat      vrail 0 run isum ctat
xregulator vdd 0 vref run runb ireg vrail regulator
xcore      vdd 0 vrail run runb freq5 freq4 freq3 freq2 freq1 freq0 isum out outb core
vsense_ptat isum iptat 0

* IOSC replica at the drain voltage of the ring's input device
biosc_gate iosc_gate 0 v = v(xcore.iosc)
biosc_bias iosc_bias 0 v = v(xcore.iosc)
vsense_iosc iosc_bias iosc_drain 0
xiosc_copy iosc_drain iosc_gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(run) v(vdd) i(vsense_ptat) i(vsense_iosc)

* 10 us ramp, re-enable and supply dip
tran 10n 100u 0 50n
wrdata startup_ramp_10us.txt v(run) v(vdd) i(vsense_ptat) i(vsense_iosc)

* 1 ms ramp
alterparam tramp = 1m
reset
tran 10n 1.05m 0 1u
wrdata startup_ramp_1ms.txt v(run) v(vdd) i(vsense_ptat) i(vsense_iosc)
.endc
.end
