* ------------------------------------------------------------------
* tdc_bench.inc  Core and drivers for conversions
* ------------------------------------------------------------------

.include $ROOT/benches/drivane.inc

* KLU gave the same thresholds as the default solver in 20 percent less time
.option klu

* First rising CLK edge; every run opens in precharge
.param t_clk0 = 0.05n

.csparam supply      = {vdd}
.csparam t_clk0      = {t_clk0}
.csparam t_period    = {t_period}
.csparam start_early = {start_early}
.csparam start_late  = {start_late}
.csparam fall_early  = {fall_early}
.csparam fall_late   = {fall_late}
.csparam t_edge      = {t_edge}

* ------------------------------------------------------------------
* Supply, held trim and drivers
* ------------------------------------------------------------------

VDD    vdd   0 {vdd}
VTRIM0 trim0 0 {vdd*trim_bit0}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM3 trim3 0 {vdd*trim_bit3}

VCLK   clk_source   0 PULSE(0 {vdd} {t_clk0} {t_edge} {t_edge} {t_high-t_edge} {t_period})
RCLK   clk_source   clk   {r_source}
VSTART start_source 0 PWL(0 0 1n 0)
RSTART start_source start {r_source}
VSTOP  stop_source  0 PWL(0 0 1n 0)
RSTOP  stop_source  stop  {r_source}

* Encoder reset released once the first period has begun
VRSTN  rst_n 0 PWL(0 0 1n 0 {1n+t_edge} {vdd})
VEN    en    0 {vdd}

* ------------------------------------------------------------------
* Core and control logic
* ------------------------------------------------------------------

.include $ROOT/benches/tdc_blocks.inc

.include $ROOT/benches/tdc_loads.inc

* Every latch starts at Q = 0. The operating point otherwise leaves the
* symmetric latches near VDD/2, and a Q bit that starts there never
* reaches the control logic as a clean edge.
.ic v(xgrid.xa00.qs)=0 v(xgrid.xa01.qs)=0 v(xgrid.xa02.qs)=0 v(xgrid.xa03.qs)=0
.ic v(xgrid.xa10.qs)=0 v(xgrid.xa11.qs)=0 v(xgrid.xa12.qs)=0 v(xgrid.xa13.qs)=0
.ic v(xgrid.xa20.qs)=0 v(xgrid.xa21.qs)=0 v(xgrid.xa22.qs)=0 v(xgrid.xa23.qs)=0
.ic v(xgrid.xa30.qs)=0 v(xgrid.xa31.qs)=0 v(xgrid.xa32.qs)=0 v(xgrid.xa33.qs)=0
.ic v(xgrid.xa40.qs)=0 v(xgrid.xa41.qs)=0 v(xgrid.xa42.qs)=0 v(xgrid.xa43.qs)=0
.ic v(xgrid.xa50.qs)=0 v(xgrid.xa51.qs)=0 v(xgrid.xa52.qs)=0 v(xgrid.xa53.qs)=0

