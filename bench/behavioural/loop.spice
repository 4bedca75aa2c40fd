Behavioural closed loop, ratio 12, 1 ns phase step
* A development aid for the loop values only: ideal blocks everywhere, never a signoff row.

.param fref=40e6 ratio=12 kvco=350e6 f0=480e6 vpreset=0.82 icp=20e-6
.param rf=13k c1=51p c2=2p step=1n

* REFERENCE, DELAYED BY THE PHASE STEP
vref refa 0 pulse(0 1 {ratio/f0-step} 100p 100p {0.5/fref-100p} {1/fref})
aref [refa] [refd] adc
.model adc adc_bridge(in_low=0.4 in_high=0.6)

* OSCILLATOR AS A PHASE INTEGRATOR, IN CYCLES
bfreq freq 0 v = {f0} + {kvco} * (v(vctrl) - {vpreset})
gphase 0 phase cur = v(freq) * 1e-9
cphase phase 0 1e-9
.ic v(phase)=0

* DIVIDER, ONE FEEDBACK EDGE EACH RATIO CYCLES
bfb fba 0 v = (v(phase) / {ratio} - floor(v(phase) / {ratio})) < 0.5 ? 1 : 0
afb [fba] [fbd] adc

* TRISTATE DETECTOR WITH 250 PS RESET DELAY
aup one refd zero rst upd upbd dff1
adn one fbd zero rst dnd dnbd dff1
aand [upd dnd] rsta and1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model and1 d_and(rise_delay=250p fall_delay=10p)
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
arst rsta rst buf1
.model buf1 d_buffer(rise_delay=1p fall_delay=1p)
adac [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* PUMP AND FILTER
gup 0 vctrl cur = {icp} * v(up)
gdn vctrl 0 cur = {icp} * v(dn)
rf vctrl mid {rf}
c1 mid 0 {c1}
c2 vctrl 0 {c2}
.ic v(vctrl)={vpreset} v(mid)={vpreset}

.option method=trap
.tran 5p 5u
.control
run
meas tran tref when v(refa)=0.5 rise=100
meas tran tfb when v(fba)=0.5 rise=100
let err = tfb - tref
print err
wrdata loop_behavioural.dat v(refa) v(fba) v(vctrl)
.endc
.end
