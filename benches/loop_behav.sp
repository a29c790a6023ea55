kagero-clk behavioural reference loop: N = 16, 50 MHz reference, 2 ns initial phase error
* FIRST VALUES
* Icp(8), R, C1, C2, Kvco at 800 MHz, initial phase error
.param Icp=28u R=18k C1=25p C2=0.4p Kv=356e6 f0=800e6 vc0=0.9 pe0=2n
* REFERENCE
* leads the second feedback edge (20.63 ns, a first run) by pe0
Vref refv 0 PULSE(0 1 {20.63n-pe0-5p} 10p 10p 9.99n 20n)
aref [refv] [ref] adcm
.model adcm adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
* pump enabled from 15 ns
Ven env 0 PULSE(1 0 15n 10p 10p 1 2)
aen [env] [hold] adcm
* VCO AND DIVIDER
* f = f0 + Kv (vctrl - vc0)
avco vctrl vco oscvco
.model oscvco d_osc(cntl_array=[0 1.8] freq_array=[{f0-vc0*Kv} {f0+(1.8-vc0)*Kv}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv vco fb div16
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
* PFD
* AND reset, 200 ps delay
aone one pu
.model pu d_pullup(load=0)
aup one ref nul rst up upb dffm
adn one fb nul rst dn dnb dffm
.model dffm d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=20e-12 fall_delay=20e-12)
aand [up dn] rst0 andm
aor [rst0 hold] rst orm
.model orm d_or(rise_delay=1e-12 fall_delay=1e-12)
.model andm d_and(rise_delay=200e-12 fall_delay=20e-12)
anul nul pd0
.model pd0 d_pulldown(load=0)
* PUMP AND FILTER
abr [up dn ref fb] [upa dna refa fba] dacm
.model dacm dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
Bcp 0 vctrl I={Icp}*(v(upa)-v(dna))
R1 vctrl vcz {R}
C1 vcz 0 {C1}
C2 vctrl 0 {C2}
.ic v(vctrl)={vc0} v(vcz)={vc0}
.control
tran 20p 800n 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata loop_behav.txt v(refa) v(fba) v(vctrl)
quit 0
.endc
.end
