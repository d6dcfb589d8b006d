# rotrak_ctrl constraints for the stock OpenROAD flow on asap7: times in ps, loads in fF (the kit's
# Liberty units). Read by the flow at every step and by flow/sta.tcl, which judges each library
# corner alone. The timing record behind it is the register map page's "Timing the flow must hold".

# --- clocks --------------------------------------------------------------------------------------
# The 250 MHz reference, a square wave (the specification's reference: 50 % duty). Its falling
# edge captures the lock-sense inputs, so its waveform is written out.
set T_REF 4000.0
create_clock -name clk_ref -period $T_REF -waveform [list 0.0 [expr {$T_REF / 2.0}]] [get_ports clk_ref]
# div, the ring divided by N, clocks only rotrak_divcnt's counter. Its fastest is the band search's
# top band divided by 16: the oscillator bench's band_high at ff, 14.01 GHz (CI run of 2026-12-22,
# README "Results") over 16 is 876 MHz, 1142 ps; 1000 ps bounds it with 14 % to spare.
create_clock -name div -period 1000.0 [get_ports div]
# Edge uncertainty: the reference's jitter is a few ps; 20 ps covers it and the duty error of a
# real reference buffer ahead of the logic.
set_clock_uncertainty 20.0 [all_clocks]

# --- the 5 % derate (specification, section 11), early paths 5 % fast, late ones 5 % slow ------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- the core's outputs into the logic (inputs here) --------------------------------------------
# Their driving cells and the loads of the logic's outputs on the core come from the netlist at
# each run (flow/core_loads.py writes core_loads.sdc beside the flow's run; run.sh names it).
source $::env(FLOW_CORE_SDC)
# ld_up, ld_dn, ld_cmp: lock_sense changes its flags 71 to 183 ps and ld_cmp 155 to 336 ps after the
# reference's rising edge at refc (its block bench, four corners, both loads). refc lies behind the
# reference at the logic's clk_ref port by refbuf's delay, which no bench gives alone (at tt the
# mux's y falls 29.2 ps after the core's ref pin, refbuf included: the failure note "hand-back: the
# mux's own select line, released once ref and fb are high"); 60 ps is taken as a bound for it,
# a chosen margin, not a measured figure. So the change is taken to lie 70 to 400 ps after
# clk_ref's rising edge. They are captured on the FALLING edge, half a period on
# (rtl/rotrak_lockdet.sv): timed paths, no exception.
set_input_delay -clock clk_ref -max 400.0 [get_ports {ld_up ld_dn ld_cmp}]
set_input_delay -clock clk_ref -min 70.0 [get_ports {ld_up ld_dn ld_cmp}]
# cal_q: the RC replica's comparator, asynchronous to the logic (its decision time is the replica's);
# it enters only the first stage of its two-flop synchroniser (u_seq.u_calq.s1), and the sequencer
# reads the synchronised value 7 cycles after each trim change, so a late or metastable first
# capture costs nothing: a false path into that first stage only.
set_input_delay -clock clk_ref 0.0 [get_ports cal_q]
set_false_path -from [get_ports cal_q] -to [get_cells -hierarchical {*u_calq.s1*}]

# --- the bus and the reset, from the chip's bus master on clk_ref -----------------------------
# A bus master on the same reference: its clock-to-out and wiring within 40 % of the period.
set BUS_IN [get_ports {psel penable pwrite paddr* pwdata* rst_n}]
set_input_delay -clock clk_ref -max [expr {0.4 * $T_REF}] $BUS_IN
set_input_delay -clock clk_ref -min 0.0 $BUS_IN
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $BUS_IN

# --- the logic's outputs --------------------------------------------------------------------------
# To the core: code and enable bits, levels that the core acts on in the cycles after they change
# (the sequencer waits at least 4 cycles before it counts or compares). Each must reach its core
# pin within a quarter period of the edge that launches it: output delay T - T/4.
set CORE_OUT [get_ports {band* icp* rtrim* nsel inj_en bias_en fmid flo fhi cal_en div_rstb}]
set_output_delay -clock clk_ref -max [expr {0.75 * $T_REF}] $CORE_OUT
set_output_delay -clock clk_ref -min 0.0 $CORE_OUT
# To the chip: status and read data, within 60 % of the period (the bus master samples them on
# the next edge, with 40 % for its wiring and setup).
set CHIP_OUT [get_ports {prdata* pready locked cal_fail}]
set_output_delay -clock clk_ref -max [expr {0.4 * $T_REF}] $CHIP_OUT
set_output_delay -clock clk_ref -min 0.0 $CHIP_OUT
set_load 2.0 $CHIP_OUT

# --- the crossings between div and clk_ref ---------------------------------------------------------
# div to clk_ref: the counter's gray value into the first stage of its synchroniser
# (u_cnt.u_sync.s1). A datapath-only limit of one div period (not a false path): the bits' skew
# stays under one div period, so one div edge changes one captured bit.
set_max_delay 1000.0 -ignore_clock_latency -from [get_cells -hierarchical {*u_cnt.gray*}] \
    -to [get_cells -hierarchical {*u_cnt.u_sync.s1*}]
# clk_ref to div: the count enable into the first stage of the div-side synchroniser (u_cnt.en_d1):
# one level held for the 80-cycle window, whose two-edge delay through en_d1/en_d2 is the same at
# its rise and its fall, so a false path into that first stage only.
set_false_path -from [get_cells -hierarchical {*u_seq.cnt_en*}] -to [get_cells -hierarchical {*u_cnt.en_d1*}]
# rst_n into div's reset synchroniser (u_cnt.rst_d1, u_cnt.rst_div_n; rtl/rotrak_divcnt.sv): the
# reset is released asynchronously to div there, and only there: the first stage's D is 1 at the
# release (it may go metastable and resolves for a div period), the second's D is the first's
# output, still 0, so its release cannot change it. Every other flop of the div domain is released
# by rst_div_n, a div-clocked path timed as it is.
set_false_path -from [get_ports rst_n] -to [get_cells -hierarchical {*u_cnt.rst_d1* *u_cnt.rst_div_n*}]
