Calibration with no bias current

.param vdd=3.3 vddl=1.2
.include cal_body.inc

* supply, no bias current, calibration level
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
cpad_ibias ibias 0 1p
vcal vcal_s 0 -15m
rcal vcal_s vcal 1k

* switch node parked where the trimmed ramp starts
vsw sw_s 0 -30m
rsw sw_s sw 10

* clock: one edge in reset, then the calibration
vclk_reset clk_s clk_m pulse(0 {vddl} 0.5u 2n 2n 498n 1u 1)
vclk_cal clk_m 0 pulse(0 {vddl} 1.5u 2n 2n 498n 1u 12)
rclk clk_s clk 100

* reset, released between two clock edges
vrst rst_s 0 pwl(0 0 2.3u 0 2.302u {vddl})
rrst rst_s rst_n 1k

.control
set num_threads=1
save v(run_h) v(cal_fault) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 200n 13u
meas tran fault_end find v(cal_fault) at=13u
meas tran run_end find v(run_h) at=13u
meas tran b4 find v(trim4) at=13u
meas tran b3 find v(trim3) at=13u
meas tran b2 find v(trim2) at=13u
meas tran b1 find v(trim1) at=13u
meas tran b0 find v(trim0) at=13u
let cal_fault = fault_end gt half_l
let run_high = run_end gt half_h
let trim_code = 16*(b4 gt half_l) + 8*(b3 gt half_l) + 4*(b2 gt half_l) + 2*(b1 gt half_l) + (b0 gt half_l)
print cal_fault trim_code run_high
rusage all
.endc
.end
