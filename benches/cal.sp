Zero comparator calibration: untrimmed ramp, trim search, trimmed ramp

.param vdd=3.3 vddl=1.2
.include cal_body.inc

* supply, bias current, calibration level
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
iibias 0 ibias 1u
vcal vcal_s 0 -15m
rcal vcal_s vcal 1k

* switch node
* Untrimmed ramp at 2 mV/us over mid-code threshold +-40 mV (-55 to +25 mV),
* a parking level while the logic calibrates, then the trimmed ramp from
* -30 to 0 mV from 52 us.
vsw sw_s 0 pwl(0 -55m 2u -55m 42u 25m 42.2u -30m 52u -30m 67u 0)
rsw sw_s sw 10

* clock at vddl level
* It runs only where the logic acts: one edge in reset, which the Verilated
* flops need to take their reset values, and the calibration. Edges elsewhere
* would cost about 40 timepoints per us.
vclk_reset clk_s clk_m pulse(0 {vddl} 0.5u 2n 2n 498n 1u 1)
vclk_cal clk_m 0 pulse(0 {vddl} 41.5u 2n 2n 498n 1u 12)
rclk clk_s clk 100

* reset, released at 42.3 us, between two clock edges
vrst rst_s 0 pwl(0 0 42.3u 0 42.302u {vddl})
rrst rst_s rst_n 1k

.control
set num_threads=1
save v(sw) v(zout) v(sel_h) v(run_h) v(cal_fault) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 200n 67u

meas tran sw_untrimmed find v(sw) when v(zout)=half_h rise=1 from=2u to=42u
meas tran sw_trimmed find v(sw) when v(zout)=half_h rise=1 from=52u to=67u
meas tran sel_off when v(sel_h)=half_h fall=1 from=42.3u
meas tran run_on when v(run_h)=half_h rise=1 from=42.3u
meas tran fault_end find v(cal_fault) at=67u
meas tran done_end find v(done) at=67u
meas tran b4 find v(trim4) at=67u
meas tran b3 find v(trim3) at=67u
meas tran b2 find v(trim2) at=67u
meas tran b1 find v(trim1) at=67u
meas tran b0 find v(trim0) at=67u

let zc_untrimmed_mv = -1000 * sw_untrimmed
let zc_threshold_mv = -1000 * sw_trimmed
let zc_centre_mv = zc_threshold_mv - 15
let cal_fault = fault_end gt half_l
let done = done_end gt half_l
let trim_code = 16*(b4 gt half_l) + 8*(b3 gt half_l) + 4*(b2 gt half_l) + 2*(b1 gt half_l) + (b0 gt half_l)
let cal_time_us = (run_on - 42.3u) * 1e6
let sel_to_run_ns = (run_on - sel_off) * 1e9
print zc_untrimmed_mv zc_threshold_mv zc_centre_mv cal_fault done trim_code cal_time_us sel_to_run_ns
rusage all
.endc
.end
