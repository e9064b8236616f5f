current_design notoru_ctrl

# CLOCKS (ps, as every time here, and fF for loads)
create_clock -name fref -period 4000 [get_ports fref]

# CKR follows FREF to the next CKV edge, so each cycle and each phase can be one
# CKV period short (1.37 GHz at ss start-up). Two waveforms on the one port give
# a 1.2 ns low phase (ckr) and a 1.2 ns high phase (ckr_high) within a 3.2 ns cycle.
# The tree builder stops on a second clock at the port (CTS-0114), so ckr_high
# is created only once clock_tree_built is set.
create_clock -name ckr -period 3200 -waveform {0 2000} [get_ports ckr]
set ckr_names {ckr}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name ckr_high -period 3200 -waveform {0 1200} -add [get_ports ckr]
    lappend ckr_names ckr_high
}

create_clock -name q2 -period 1250 [get_ports q2]
# MON runs at 375 MHz at 6.0 GHz and at 400 MHz when the bank test takes the DCO to 6.4 GHz
create_clock -name mon -period 2500 [get_ports mon]

set ckr_clocks [get_clocks $ckr_names]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Each analog block buffers the logic's outputs with one inverter, and the
# retimer, counter, TDC and dividers drive the logic through a small buffer.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 1.0 [all_outputs]

# PORT GROUPS
# Register-bus ports are every data port that is not a loop input, so a bus
# port added to the RTL is constrained without an edit here.
set bus_inputs {}
foreach port [all_inputs -no_clocks] {
    set name [get_full_name $port]
    if {![regexp {^(s|t)\[\d+\]$} $name] && $name ne "rst_n"} {
        lappend bus_inputs $port
    }
}
set bus_outputs [get_ports {read_data[*]}]
set dco_outputs [get_ports {coarse_code[*] medium_code[*] fine_code[*]}]
set loop_outputs [get_ports {locked phase_error[*]}]

# REGISTER BUS ON FREF
# The bus master launches on the FREF rise and samples read_data on the next one.
set_input_delay -clock fref -max 1000 $bus_inputs
set_input_delay -clock fref -min 0 $bus_inputs
set_output_delay -clock fref -max 1000 $bus_outputs
set_output_delay -clock fref -min 0 $bus_outputs

# Reset is released on the FREF fall.
set_input_delay -clock fref -clock_fall -max 400 [get_ports rst_n]
set_input_delay -clock fref -clock_fall -min 0 [get_ports rst_n]

# S AND T
# Arrival after the CKR rise at the port, from the sign-off run of revision
# 71dacfc, worst over tt, ss and ff with single and doubled wire loads.
#
# s: counter_s_valid_6p4g_ps (clocking bench) is at most 40.3 ps (ss, doubled
# wire loads), and 19.7 ps of margin gives 60. The counter launches s from the
# CKR edge, so it cannot move before it: minimum 0.
#
# t: every sampler output is at its rail from 0.3 ns after the FREF rise (tdc
# bench, hold_errors = 0 and mid_rail_taps = 0 over 0.3 to 2.5 ns), and CKR rises
# at least 113.9 ps after FREF (retimer_fref_to_ckr_min_ps, ff). That is
# 186.1 ps, and 53.9 ps of margin gives 240. The samplers move only after the
# next FREF rise (fref_to_sample_ps at least 31.1 ps, taken as 0), and that
# CKR rise can come up to 319.9 ps after FREF (retimer_fref_to_ckr_max_ps, ss,
# doubled wire loads, at 6.4 GHz) plus the rest of a 1.37 GHz period (732.0 -
# 156.3 ps, f_low_ghz of the dco bench at ss). That is -895.6 ps, and 54.4 ps of
# margin gives -950.
foreach clock $ckr_names {
    set_input_delay -clock $clock -max 60 -add_delay [get_ports {s[*]}]
    set_input_delay -clock $clock -min 0 -add_delay [get_ports {s[*]}]
    set_input_delay -clock $clock -max 240 -add_delay [get_ports {t[*]}]
    set_input_delay -clock $clock -min -950 -add_delay [get_ports {t[*]}]
}

# OUTPUTS ON CKR
# The DCO words and the status outputs must settle within the CKR cycle.
foreach clock $ckr_names {
    set_output_delay -clock $clock -max 0 -add_delay [concat $dco_outputs $loop_outputs]
    set_output_delay -clock $clock -min 0 -add_delay [concat $dco_outputs $loop_outputs]
}

# dco_en is the AND of the FREF-domain watchdog enable and the CKR-domain loop
# enable, and is timed against both.
set_output_delay -clock fref -max 0 [get_ports dco_en]
set_output_delay -clock fref -min 0 [get_ports dco_en]
foreach clock $ckr_names {
    set_output_delay -clock $clock -max 0 -add_delay [get_ports dco_en]
    set_output_delay -clock $clock -min 0 -add_delay [get_ports dco_en]
}

# DCO ENABLE AND WORDS WHILE THE CORE IS HELD
# The core's reset forces the DCO enable on and the words to every bank on
# asynchronously, and the DCO takes them whenever they arrive, so the paths from
# that reset's sources (rst_n, run_ready and the watchdog's restart count) to
# these ports are not timed.
set held_outputs [get_ports {dco_en coarse_code[*] medium_code[*] fine_code[*]}]
set_false_path -from [get_ports rst_n] -to $held_outputs
set_false_path -from [get_cells {run_ready* watchdog.off_cycles*}] -to $held_outputs

# RESET RELEASES WITHOUT A SYNCHRONISER
# The DCO words, the band and the CKR-domain DCO enable reset on loop_rst_n itself,
# because the DCO must run with every bank on before any CKR edge exists. On the
# release the enable stays on and the words hold their reset value or take the idle
# or preset words on the next CKR edge, so a release in any CKR phase gives the same
# words within one edge. The MON counters and the q2 upper counter are released by
# the CKR-domain reset, and their counts are read only as differences over windows
# that start tens of cycles later. These releases are not timed; synchronisers in
# each domain are still to come.
set_false_path -to [get_pins {loop.filter.coarse_code*/SETN loop.filter.medium_code*/SETN loop.filter.fine_code*/SETN loop.filter.band*/SETN loop.dco_enable_held*/SETN}]
set_false_path -to [get_pins {loop.monitor.mon_*/RESETN loop.phase_detector.upper_counter.count_*/RESETN}]

# CROSSINGS
# Every synchroniser's first stage has meta in its name, and each crossing below
# ends there or on a named register. The bound into a first stage keeps every bit
# of a word within one period of the receiving clock, and a hold check has no
# meaning across unrelated clocks. Any other crossing stays timed as if the
# clocks were related, so it shows up in the reports.
set first_stages [get_pins {*meta*/D}]

# CONTROL and OPTIONS bits and the status word request into CKR
set_max_delay 3200 -ignore_clock_latency -from [get_clocks fref] -to $first_stages
set_false_path -hold -from [get_clocks fref] -to $first_stages

# Settings read on CKR without a synchroniser. The register block drops a write to
# them while run is set, and the core leaves reset at least one FREF cycle and two
# CKR edges after run is set, so they must settle within one FREF period and do
# not move while the core runs. The preset reciprocal is the quotient of the FREF
# division, which shifts only during reset and in the eight cycles after a reset or
# a PRESET_TV write, and run reaches the core only after them.
set quasi_static [get_cells {regs.fcw* regs.preset_coarse* regs.preset_medium* regs.preset_fine*
                             regs.preset_integrator* regs.preset_tv* regs.preset_phase* regs.coarse_gain*
                             regs.medium_gain* regs.monitor_window* regs.monitor_bound*
                             preset_reciprocal*}]
set_max_delay 4000 -ignore_clock_latency -from $quasi_static -to $ckr_clocks
set_false_path -hold -from $quasi_static -to $ckr_clocks

# Status bits, the loss-of-lock toggle, the status word acknowledge and the watchdog's
# CKR toggle into FREF
set_max_delay 4000 -ignore_clock_latency -from $ckr_clocks -to $first_stages
set_false_path -hold -from $ckr_clocks -to $first_stages

# Staged status word into its FREF copy. The copy is taken at least two FREF
# cycles after the staging register is written, which then stays still until the
# next request has passed the CKR synchroniser, so one FREF period is a bound with
# a period to spare.
set held_copies [get_pins {held_*/D}]
set_max_delay 4000 -ignore_clock_latency -from $ckr_clocks -to $held_copies
set_false_path -hold -from $ckr_clocks -to $held_copies

# The core's reset forces the DCO word ports, so rst_n, run_ready and the watchdog's
# restart count reach the staging register through them. After a release of rst_n
# the staging register takes a word only once the request has passed request_sync,
# and an assertion resets the handshake before a staged word can be copied. A core
# reset while rst_n is high can stage WORDS as a mix of the old words and every
# bank on, which the word's next turn replaces.
set_false_path -from [get_ports rst_n] -to [get_pins {word_staged*/D}]
set_false_path -from [get_cells {run_ready* watchdog.off_cycles*}] -to [get_pins {word_staged*/D}]

# Gray count of MON into CKR. The bound of one MON period at 400 MHz keeps the
# bits of a count from landing in different CKR cycles.
set_max_delay 2500 -ignore_clock_latency -from [get_clocks mon] -to $first_stages
set_false_path -hold -from [get_clocks mon] -to $first_stages

# Upper counter sampled at the CKR rise without a synchroniser. The ripple bits
# choose a copy that was stable for two CKV periods around the caught edge
# (312 ps at 6.4 GHz), and q2 moves up to 113.5 ps after its CKV edge (clocking
# bench, counter_ripple_max_4g_ps at ss with doubled wire loads). The copy must
# reach the sampling flop within 180 ps of q2, clock latencies included, which
# leaves 19 ps. The next change comes three CKV periods after the edge, so no
# hold check is needed.
set_max_delay 180 -from [get_clocks q2] -to [get_pins {loop.phase_detector.upper_counter.sampled_*/D}]
set_false_path -hold -from [get_clocks q2] -to [get_pins {loop.phase_detector.upper_counter.sampled_*/D}]

# Reset release into the CKR reset synchroniser and the settings synchroniser,
# whose first stages resolve a release at any CKR phase, and into the status word
# handshake's synchronisers, its acknowledge and its CKR word count, whose inputs
# stay at their reset value for at least two edges after the release.
set_false_path -to [get_pins {loop.reset_sync.meta*/RESETN loop.reset_sync.rst_sync_n*/RESETN}]
set_false_path -from [get_ports rst_n] -to [get_pins {settings_sync.*/RESETN request_sync.*/RESETN acknowledge*/RESETN
                                                       word_ckr*/RESETN}]
