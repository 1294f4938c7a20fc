cosim_order: d_cosim bit order with a known pattern

* Run from build/rtl, where d_cosim opens the library by relative path.
* One Verilator library per run: two in one deck bind to each other's symbols and crash.

* reference clock through a bridge, as in the loop
vclk clk 0 pulse(0 1.8 10n 0.1n 0.1n 9.9n 20n)
aclk [clk] [dclk] clock_bridge
.model clock_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* walking one on dout, then din[20:1] echoed onto dout[19:0]
astimulus [d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stimulus
.model stimulus d_source(input_file="cosim_order.txt")
apattern [dclk d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] pattern
.model pattern d_cosim(simulation="./cosim_order.so" delay=100p)
alevels [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

.option method=trap

.control
set num_threads=1
tran 1n 830n
linearize

* Weigh every output by the bit it should carry
let code = 0 * a0
let bit = 0
while bit < 20
  let code = code + v(a$&bit) * 2^bit
  let bit = bit + 1
end

* Sample mid-cycle, away from the clock and the stimulus edges
compose sample_ns values 5 15 35 55 75 95 115 135 155 175 195 215 235 255 275 295 315 335 355 375
+ 395 430 450 470 490 510 530 550 570 590 610 630 650 670 690 710 730 750 770 790 810
compose expected values 1 2 4 8 16 32 64 128 256 512 1024 2048 4096 8192 16384 32768 65536
+ 131072 262144 524288 1 1 2 4 8 16 32 64 128 256 512 1024 2048 4096 8192 16384 32768 65536
+ 131072 262144 524288

* Compare each sample with its expected code
let failed = 0
let k = 0
while k < length(sample_ns)
  let index = sample_ns[k]
  let got = code[index]
  let want = expected[k]
  if abs(got - want) > 0.5
    let failed = failed + 1
    echo "FAIL at $&index ns: expected $&want, got $&got"
  else
    echo "pass at $&index ns: $&got"
  end
  let k = k + 1
end

let passed = length(sample_ns) - failed
echo "cosim_order: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
