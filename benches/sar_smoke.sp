lmq_sar smoke test with a scripted comparator
.include $ROOT/netlist/lmq_sar.spice
.model lmq_sar_logic d_cosim simulation="$ROOT/build/lmq_sar_cosim.so" delay=10p

vsupply vdd 0 {vdd}
vthreshold threshold 0 {0.5*vdd}

* clock and enable as in macro_harness.inc: rising edges at 5 ns + k * 10 ns, en at 12 ns,
* and en dropped again between edges at 500 ns
vclk clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50
ven en_source 0 pulse(0 {vdd} 12n 50p 50p 488n 2u)
ren en_source en 50

* comparator, 0.7 ns after the edge that ends each integration: trial decisions 1 0 0 1 1 0
* at 55 to 105 ns give code 25, the pre-check at 135 ns reads 1, the lock check reads 1 at
* 405 ns and 0 at 415 ns
vcmp cmp_source 0 pwl(0 0 55.7n 0 55.75n {vdd} 65.7n {vdd} 65.75n 0 85.7n 0 85.75n {vdd}
+ 105.7n {vdd} 105.75n 0 135.7n 0 135.75n {vdd} 415.7n {vdd} 415.75n 0)
rcmp cmp_source cmp 50

xsar clk en cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal rst park az done vdd 0 lmq_sar

.control
set num_threads=1
save threshold en trim5 trim4 trim3 trim2 trim1 trim0 half cal rst park az done
tran 10p 520n
let first_trim = 32*(trim5[0] gt threshold[0]) + 16*(trim4[0] gt threshold[0]) + 8*(trim3[0] gt threshold[0]) + 4*(trim2[0] gt threshold[0]) + 2*(trim1[0] gt threshold[0]) + (trim0[0] gt threshold[0])
let first_flags = 32*(half[0] gt threshold[0]) + 16*(cal[0] gt threshold[0]) + 8*(rst[0] gt threshold[0]) + 4*(park[0] gt threshold[0]) + 2*(az[0] gt threshold[0]) + (done[0] gt threshold[0])
meas tran t_en when v(en)=v(threshold) rise=1
meas tran t_release when v(park)=v(threshold) fall=1
let t_done = 0
meas tran t_done when v(done)=v(threshold) rise=1
let release_ok = t_release gt 145n and t_release lt 145.5n and t_done gt 455n and t_done lt 455.5n
let release_ns = (t_release - t_en) * 1e9
let done_ns = (t_done - t_en) * 1e9
set first_trim_text = "$&first_trim"
set first_flags_text = "$&first_flags"
set release_text = "$&release_ns"
set done_text = "$&done_ns"
set release_ok_text = "$&release_ok"
linearize
* each plot keeps its own vectors, so the figures above pass on as variables

* logic levels and the code word at a time on the 10 ps grid
define high(node, when) node[floor(when / 10p + 0.5)] gt threshold[0]
define word(when) 32*high(trim5, when) + 16*high(trim4, when) + 8*high(trim3, when) + 4*high(trim2, when) + 2*high(trim1, when) + high(trim0, when)
define flags(when) 32*high(half, when) + 16*high(cal, when) + 8*high(rst, when) + 4*high(park, when) + 2*high(az, when) + high(done, when)

let checks = 1
let failures = 0

* first time point, before the logic has run: trim 100000, cal rst park az
let first_trim = $first_trim_text
let first_flags = $first_flags_text
if first_trim ne 32 or first_flags ne 30
  let failures = failures + 1
  echo "first time point wrong: trim $&first_trim flags $&first_flags"
end

* cycle by cycle, flags are 32 half + 16 cal + 8 rst + 4 park + 2 az + done
compose check_ns values 10 30 40 48 53 58 63 68 73 78 83 88 93 98 103 108 113 118 123 128 133 138 143 148 200 300 383 388 393 398 403 408 413 418 423 428 453 458 490 502 515
compose check_trim values 32 32 32 32 32 16 16 24 24 28 28 26 26 25 25 25 25 23 23 23 23 23 23 25 25 25 25 29 29 29 29 21 21 25 25 25 25 25 25 32 32
compose check_flags values 30 30 30 30 28 30 28 30 28 30 28 30 28 30 28 62 62 46 46 46 44 46 46 32 32 32 32 38 38 38 36 38 36 38 38 32 32 33 33 30 30
let index = 0
while index lt length(check_ns)
  let when = check_ns[index] * 1n
  let trim_seen = word(when)
  let flags_seen = flags(when)
  let checks = checks + 1
  if trim_seen ne check_trim[index] or flags_seen ne check_flags[index]
    let failures = failures + 1
    let when_ns = check_ns[index]
    echo "at $&when_ns ns: trim $&trim_seen flags $&flags_seen"
  end
  let index = index + 1
end

* park falls at the release edge of 145 ns and done rises at 455 ns, three cycles after the
* lock check unparks, both once
let release_ns = $release_text
let done_ns = $done_text
let release_ok = $release_ok_text
let checks = checks + 1
if release_ok eq 0
  let failures = failures + 1
  echo "release or done at the wrong time"
end

let final_code = word(490n)
echo "final_code = $&final_code"
echo "release_ns = $&release_ns"
echo "done_ns = $&done_ns"
echo "checks = $&checks"
echo "failures = $&failures"
.endc
.end
