lethe behavioural loop, N = 20 at 1 GHz

.include build/models/tt.spice
.option method=trap

* reference, first edge 2 ns after the first feedback edge
vref ref_source 0 pulse(0 1.8 2.495n 30p 30p 9.97n 20n)
rref ref_source ref 1k
cref ref 0 10f
aref [ref] [ref_d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* phase frequency detector
ahigh high pullup
.model pullup d_pullup(load=0)
alow low pulldown
.model pulldown d_pulldown(load=0)
aup high ref_d low reset up nup flop
adn high fb_d low reset dn ndn flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
* reset path 150 ps with the flop
areset [up dn] reset reset_gate
.model reset_gate d_and(rise_delay=130p fall_delay=20p)

* pump, 48 uA each way
* ref_pfd copies the reference as the pfd sees it, so the bridge delays cancel in fb - ref
abridge [up dn vco_d fb_d ref_d] [up_a dn_a vco fb ref_pfd] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
bpump 0 pump i = 48u * (v(up_a) - v(dn_a)) / 1.8
vpump pump vctrl 0

* filter
rzero vctrl zero 10k
cone zero 0 32p
ctwo vctrl 0 3.2p

* oscillator, 500 MHz/V through 1000 MHz at 0.9 V
avco vctrl vco_d oscillator
.model oscillator d_osc(cntl_array=[0 1.8] freq_array=[0.55e9 1.45e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* divide by 20
adivide vco_d fb_d divider
.model divider d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=1p fall_delay=1p)

.ic v(vctrl)=0.9 v(zero)=0.9

.control
set num_threads=1
* wrdata prints close time points as equal at the default precision
set numdgt=15
if $?outdir = 0
  set outdir = /tmp/run_measure
end
tran 20p 4u 0 20p

* a failed run leaves stop at zero
let stop = 0
let stop = time[length(time) - 1]
if stop < 4u
  echo simulation failed
  quit 1
end

wrdata $outdir/loop_behavioural.txt v(ref_pfd) v(fb) v(vco) i(vpump) v(vctrl)
quit 0
.endc
.end
