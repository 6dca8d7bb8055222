source /opt/signoff/sdc.tcl

# times in ps, loads in fF
set period 4000
set ckv_period_low 333
set ckv_period_high 200

# clocks
create_clock -name fref -period $period [get_ports fref]

# CKR is FREF retimed by two CKV edges, so its rising edge follows FREF's by one to two CKV periods. The
# waveform places it at the earliest (one period at 5.0 GHz): the hand-over registers launch on FREF and
# the CKR registers that read them have exactly that long.
create_clock -name ckr -period $period -waveform [list $ckv_period_high [expr {$ckv_period_high + $period / 2}]] \
    [get_ports ckr]

# A CKR period is short by up to one CKV period (3.0 GHz) when the retiming moves from two CKV edges to
# one. CKR lags FREF by up to two CKV periods at 3.0 GHz (667 ps) rather than the waveform's 200 ps, so the
# CKR-to-FREF paths have up to 466 ps less.
set_clock_uncertainty -setup $ckv_period_low -from [get_clocks ckr] -to [get_clocks ckr]
set_clock_uncertainty -setup [expr {2 * $ckv_period_low - $ckv_period_high}] -from [get_clocks ckr] \
    -to [get_clocks fref]

# 5% derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# pins and loads
set tdc_inputs [get_ports {t[*] range done early late}]
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set tau_codes [get_ports {nr[*] nc[*]}]
set oscillator_codes [get_ports {band[*] fine[*] rstn_tau}]
set bus_outputs [get_ports {reg_rdata[*] locked}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 3 [all_outputs]

set at_fref [at_mean_arrival fref]
set at_ckr [at_mean_arrival ckr]

# The tdc and tau results are valid by DONE, at most 3.43 ns after FREF (the reference cycle at 3.0 GHz,
# slow), and held until the tdc clears its samplers about 90 ps after the capturing FREF. The minimum of
# 60 ps is two thirds of that delay, for the fast corner.
set_input_delay {*}$at_fref -max 3430 $tdc_inputs
set_input_delay {*}$at_fref -min 60 $tdc_inputs

# COUNT changes once a reference period, after the CKR falling edge, within 300 ps of it
set_input_delay {*}$at_ckr -max [expr {$period / 2 + 300}] [get_ports {count[*]}]
set_input_delay {*}$at_ckr -min [expr {$period / 2}] [get_ports {count[*]}]

# register bus, half a period each side
set_input_delay {*}$at_ckr -max [expr {$period / 2}] $bus_inputs
set_input_delay {*}$at_ckr -min 0 $bus_inputs
set_output_delay {*}$at_ckr -max [expr {$period / 2}] $bus_outputs
set_output_delay {*}$at_ckr -min 0 $bus_outputs

# NR and NC are used by the pre-discharge, which starts with the reset after DONE, no sooner than 500 ps
# after FREF at 5.0 GHz; the old codes are used only before FREF.
set_output_delay {*}$at_fref -max [expr {$period - 500}] $tau_codes
set_output_delay {*}$at_fref -min 0 $tau_codes

# LEAD must settle 175 ps before the lead-in, which starts 11/8 CKV periods (275 ps at 5.0 GHz) after FREF
set_output_delay {*}$at_fref -max [expr {$period - 100}] [get_ports {lead[*]}]
set_output_delay {*}$at_fref -min 0 [get_ports {lead[*]}]

# SELDLY must be stable at the FREF before the next CKR edge, up to two CKV periods ahead of it at 3.0 GHz.
# FREF' comes at least half a CKV period before that CKR edge, so a change after it needs no hold.
set_output_delay {*}$at_ckr -max [expr {2 * $ckv_period_low}] [get_ports seldly]
set_output_delay {*}$at_ckr -min 0 [get_ports seldly]

# BAND, FINE and the tau reset are not sampled: they must settle within the CKR period
set_output_delay {*}$at_ckr -max 0 $oscillator_codes
set_output_delay {*}$at_ckr -min 0 $oscillator_codes

# The reset is released through the CKR synchroniser, so the power-on input itself is not timed.
set_input_delay {*}$at_ckr 0 [get_ports por_n]
set_false_path -from [get_ports por_n]

# The status register shows the hand-over's captured flags as they are. A bus read that meets a FREF edge
# may return either cycle's flags, which is what a status read means.
set_false_path -from [get_clocks fref] -to [get_ports {reg_rdata[*]}]

# The only CKR path to LEAD is the reset select in front of it, which changes only at reset release, while
# the tau is held in reset.
set_false_path -from [get_clocks ckr] -to [get_ports {lead[*]}]
