lmq_sar smoke test with a scripted comparator
.include $ROOT/netlist/lmq_sar.spice
.model lmq_sar_logic d_cosim simulation="$ROOT/build/lmq_sar_cosim.so" delay=10p

vsupply vdd 0 {vdd}
vthreshold threshold 0 {0.5*vdd}

* 100 MHz clock, rising edges at 5 ns + k * 10 ns
vclk clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50

* enable released between clock edges, and dropped again between edges once locked
ven en_source 0 pulse(0 {vdd} 52n 50p 50p 514n 2u)
ren en_source en 50

* comparator changes at falling edges: trial decisions 1 0 0 1 1 0 give code 25,
* then the pre-release check reads 1, the high check 1 and the low check 0
vcmp cmp_source 0 pwl(0 0 110n 0 110.05n {vdd} 130n {vdd} 130.05n 0 170n 0 170.05n {vdd}
+ 210n {vdd} 210.05n 0 260n 0 260.05n {vdd} 550n {vdd} 550.05n 0)
rcmp cmp_source cmp 50

xsar clk en cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal rst park az done vdd 0 lmq_sar

.control
set num_threads=1
save threshold trim5 trim4 trim3 trim2 trim1 trim0 half cal rst park az done
tran 10p 600n
linearize

* logic levels and the code word at a time on the 10 ps grid
define high(node, when) node[floor(when / 10p + 0.5)] gt threshold[0]
define word(when) 32*high(trim5, when) + 16*high(trim4, when) + 8*high(trim3, when) + 4*high(trim2, when) + 2*high(trim1, when) + high(trim0, when)
define flags(when) 32*high(half, when) + 16*high(cal, when) + 8*high(rst, when) + 4*high(park, when) + 2*high(az, when) + high(done, when)

let checks = 0
let failures = 0

* idle while en is low: code 32, cal rst park az
let checks = checks + 1
if word(40n) ne 32 or flags(40n) ne 30
  let failures = failures + 1
  echo "idle outputs wrong"
end

* pre-release check: code - 4, half rst park az
let checks = checks + 1
if word(250n) ne 21 or flags(250n) ne 46
  let failures = failures + 1
  echo "pre-release outputs wrong"
end

* loop released: code, half
let checks = checks + 1
if word(300n) ne 25 or flags(300n) ne 32
  let failures = failures + 1
  echo "release outputs wrong"
end

* lock check at code + 4, then code - 4, parked with az
let checks = checks + 1
if word(520n) ne 29 or flags(520n) ne 38 or word(540n) ne 21 or flags(540n) ne 38
  let failures = failures + 1
  echo "lock check outputs wrong"
end

* locked: code, half done
let final_code = word(562n)
let checks = checks + 1
if final_code ne 25 or flags(562n) ne 33
  let failures = failures + 1
  echo "locked outputs wrong"
end

* done follows the last comparator read at the rising edge at 555 ns
meas tran t_done when v(done)=v(threshold) rise=1
let done_ns = t_done * 1e9
let checks = checks + 1
if done_ns lt 555 or done_ns gt 556
  let failures = failures + 1
  echo "done at the wrong time"
end

* en low resets every output before the next clock edge
let checks = checks + 1
if word(572n) ne 32 or flags(572n) ne 30 or word(595n) ne 32 or flags(595n) ne 30
  let failures = failures + 1
  echo "outputs not idle after en fell"
end

let done_level = done[56200] / (2 * threshold[0])
echo "final_code = $&final_code"
echo "t_done_ns = $&done_ns"
echo "done_level = $&done_level"
echo "checks = $&checks"
echo "failures = $&failures"
.endc
.end
