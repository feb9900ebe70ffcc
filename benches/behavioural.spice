* Behavioural stand-ins for the loop blocks, same ports as the transistor leaves
* They are used only in the behavioural loop deck and in the settling run of the two-run route.

* PFD: two D flops with their reset delayed by treset
.subckt pfd_b ref fb en up upb dn dnb vdd vss treset=200p
abridge [ref fb en] [dref dfb den] adc_in
.model adc_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-13 fall_delay=1e-13)
aone one_d pull_one
.model pull_one d_pullup(load=1e-12)
aup one_d dref dnset dnrst dup dupb flop
adn one_d dfb dnset dnrst ddn ddnb flop
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aboth [dup ddn] dboth and2
.model and2 d_and(rise_delay={treset} fall_delay=1e-12)
aen den dennot inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
arst [dboth dennot] dnrst or2
.model or2 d_or(rise_delay=1e-12 fall_delay=1e-12)
azero zero_d pull_zero
.model pull_zero d_pulldown(load=1e-12)
aset zero_d dnset buf0
.model buf0 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
aout [dup dupb ddn ddnb] [up upb dn dnb] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends pfd_b

* Pump: code x iunit, up sources into vctrl, dn sinks
.subckt chargepump_b up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd vss iunit=2.5u
Bcode code 0 V = (V(icp0)>0.9) + 2*(V(icp1)>0.9) + 4*(V(icp2)>0.9) + 8*(V(icp3)>0.9) + 16*(V(icp4)>0.9) + 32*(V(icp5)>0.9)
Bpump vss vctrl I = iunit*V(code)*(0.5+0.5*tanh(20*(V(up)-0.9)) - 0.5-0.5*tanh(20*(V(dn)-0.9)))
.ends chargepump_b

* Passive second-order filter
.subckt loopfilter_b vctrl vc1 vss r=9k c1=36p c2=0.7p
R1 vctrl vc1 {r}
C1 vc1 vss {c1}
C2 vctrl vss {c2}
.ends loopfilter_b

* Oscillator, output path and divider as one phase integrator
* v(phase) counts output cycles. Frequency is a straight line in vctrl, fitted to the ring bench.
.subckt osc_b vctrl out fb vdd vss f0=500meg kvco=300meg v0=0.9 ratio=10 tpath=0
Bfreq vss phase I = f0 + kvco*(V(vctrl)-v0)
Cphase phase vss 1
Bout out vss V = 0.9 + 0.9*tanh(30*sin(6.283185307*V(phase)))
Bfb fb vss V = 0.9 + 0.9*tanh(30*sin(6.283185307*(V(phase)/ratio)))
.ends osc_b
