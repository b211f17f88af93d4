# spiloc_ctrl.sdc -- constraints of the logic (rtl/, top spiloc_ctrl) for the OpenROAD flow
# (flow/config.mk) and the bench's timing (benches/flow.py). Units: ns, pF (sky130_fd_sc_hd).
# The clocks and crossings are those of spiloc_ctrl's header and "SPILOC architecture", section
# "Logic". Every crossing of the plan has its own exception below, named by its synchroniser
# (u_x_*); a path between two clocks that no exception names is timed as synchronous, so a
# crossing outside the plan shows as a failing path, never as a quiet one.
# Names are the flat names of the flow's synthesis (rtl/*.sv through read_slang, flattened), as
# OpenROAD reads them from the flow's database; a bit index is matched by '?' around it (an
# escaped bracket matches nothing there). Every reader of this file is an OpenROAD session.
# The SDC is read twice in the flow: before the clock tree (ideal clocks) and after it
# (::clock_tree_built set by flow/post_cts.tcl): the ripple counters' clocks and propagated
# latencies come only with the built tree, as a generated clock on a divider's own output can
# stop the tree builder (signoff's notes on closing; REF2's, on the toggle's output, did not).

# ---- helpers: a pattern that matches nothing is an error, never an empty constraint
proc spl_cells {pat} {
  set c [get_cells -quiet $pat]
  if {[llength $c] == 0} { error "spiloc_ctrl.sdc: no cell matches $pat" }
  return $c
}
proc spl_pins {pat} {
  set p [get_pins -quiet $pat]
  if {[llength $p] == 0} { error "spiloc_ctrl.sdc: no pin matches $pat" }
  return $p
}
set spl_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ---- clocks
# REFO: the received reference (spiloc_pfd), 121.9 to 128.1 MHz accepted: the fastest, 7.806 ns.
create_clock -name REFO -period 7.806 [get_ports REFO]
# REF/2: the toggle flop ref2 (named DETCLK by synthesis, the port it drives), REFO divided by 2;
# the sequencer, the lock detector and both count windows; SAMPLE's flop on its falling edge.
create_generated_clock -name REF2 -source [get_ports REFO] -divide_by 2 \
  [spl_pins {DETCLK$_DFF*/Q}]
# FB: f/32 from spiloc_div_cmos; the oscillator's top is 4.72 GHz (spiloc_fcount's range,
# 450 to 590 MHz at f/8): 147.5 MHz, 6.78 ns.
create_clock -name FB -period 6.780 [get_ports FB]
# FB8: f/8 from spiloc_div_cmos, 590 MHz at 4.72 GHz: 1.695 ns (the counters' first stages).
create_clock -name FB8 -period 1.695 [get_ports FB8]
# pclk: the register port, 50 MHz.
create_clock -name pclk -period 20.0 [get_ports pclk]

# The ripple counters (spiloc_fcount, u_fcount_cal and u_fcount_ld): stage 0 toggles on FB8
# (divide by 2 while the gate is open); stage i toggles on the falling edge of stage i-1, so its
# clock rises on every second falling edge of the stage before (-edges 2 4 6). Created with the
# built tree only (see the header): before it, the stages' clock nets are repaired as data.
if {$spl_built} {
  foreach c {cal ld} {
    create_generated_clock -name F8_${c}_0 -source [get_ports FB8] -divide_by 2 \
      [spl_pins "u_fcount_${c}.q0\$_DFF*/Q"]
    set prev [format {u_fcount_%s.q0$_DFF*/Q} $c]
    for {set i 1} {$i < 11} {incr i} {
      set this [format {u_fcount_%s.g_rip?%d?.q$_DFF*/Q} $c $i]
      create_generated_clock -name F8_${c}_$i -source [spl_pins $prev] -edges {2 4 6} \
        [spl_pins $this]
      set prev $this
    }
  }
  set_propagated_clock [all_clocks]
}

# Jitter and margin: 0.1 ns for setup, 0.05 ns for hold on every clock (the reference and the
# divider's outputs jitter by picoseconds; the rest is margin for the model of the tree).
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
# On-chip variation: 5 % on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers, loads, limits
# Inputs come from kit gates in the analog top and the SoC (a buf_4 for the clocks, a buf_2
# for the rest); outputs drive an analog gate or the SoC's bus with a short route: 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {REFO FB FB8 pclk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [get_ports {rst_n PSEL PENABLE PWRITE PADDR* PWDATA* RISING GATED}]
set_load 0.020 [all_outputs]
# Slew at most 1.0 ns anywhere (the Liberty tables end at 1.5 ns), fanout at most 16.
set_max_transition 1.0 [current_design]
set_max_fanout 16 [current_design]

# ---- ports
# Register port (APB-style, spiloc_regs): 6 ns (30 % of pclk) outside on either side.
set apb_in [get_ports {PSEL PENABLE PWRITE PADDR* PWDATA*}]
set_input_delay  -clock pclk -max 6.0 $apb_in
set_input_delay  -clock pclk -min 0.0 $apb_in
set_output_delay -clock pclk -max 6.0 [get_ports PRDATA*]
set_output_delay -clock pclk -min 0.0 [get_ports PRDATA*]
# RISING: spiloc_ampdet's decision, made on DETCLK (REF/2) and read by the sequencer on REF/2:
# at most 4 ns after REF/2's edge (a quarter of its cycle), and no earlier than the edge.
set_input_delay -clock REF2 -max 4.0 [get_ports RISING]
set_input_delay -clock REF2 -min 0.0 [get_ports RISING]
# Outputs to the analog top (codes, enables, clear, sample, flags, DETCLK): levels that the
# analog takes as they come or retimes (OEN in the buffer); each settles within 5 ns of its
# clock's source edge, a third of REF/2's cycle, tree and all.
set ana_out [get_ports {PD RSTB EN HOLD PRESET ICP* AMP* BAND* OEN CLR DETCLK SAMPLE LOCK LOR CAL_FAIL}]
set_max_delay 5.0 -to $ana_out
# rst_n: asynchronous reset, asserted at once everywhere, released through the reset
# synchronisers (u_x_rst_*; the REF/2 toggle's through u_x_rst_ref on REFO). Bound 5 ns to every pin.
# GATED: the buffer's flag, asynchronous, into the two-flop synchroniser u_x_gated (pclk).
# Both have no clock: their arrival is taken at the port (input delay 0 against pclk, which
# only starts the path), and the bound is on the data path alone.
set_input_delay -clock pclk 0.0 [get_ports {rst_n GATED}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports GATED] -to [spl_cells {u_x_gated.s1$_DFF*}]
set_false_path -hold -from [get_ports GATED]

# ---- crossings of the plan (spiloc_ctrl's header), each bounded, its hold check removed.
# A bound is the destination clock's period (FB8's 1.695 ns into the FB8 side), on the data path
# alone (-ignore_clock_latency): each synchroniser gives a full destination cycle or more beyond
# it. Names: ::spl_T(clock) is the bound for a crossing into that clock.
set ::spl_T(REF2) 15.612
set ::spl_T(pclk) 20.0
set ::spl_T(FB)   6.780
set ::spl_T(FB8)  1.695
proc spl_x {from to dst} {
  # one crossing: from -> to, bounded by the destination's period, no hold check
  set_max_delay $::spl_T($dst) -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# u_x_cfg: request/acknowledge handshake pclk -> REF/2 (configuration word): the held word,
# the request into u_x_cfg.u_req, the acknowledge back into u_x_cfg.u_ack.
spl_x [spl_cells {u_x_cfg.held*}] [spl_cells {u_x_cfg.d_q*}]       REF2
spl_x [spl_cells {u_x_cfg.req$*}] [spl_cells {u_x_cfg.u_req.s1$*}] REF2
spl_x [spl_cells {u_x_cfg.ack$*}] [spl_cells {u_x_cfg.u_ack.s1$*}] pclk
# u_x_stat: handshake REF/2 -> pclk (status word), as u_x_cfg.
spl_x [spl_cells {u_x_stat.held*}] [spl_cells {u_x_stat.d_q*}]       pclk
spl_x [spl_cells {u_x_stat.req$*}] [spl_cells {u_x_stat.u_req.s1$*}] pclk
spl_x [spl_cells {u_x_stat.ack$*}] [spl_cells {u_x_stat.u_ack.s1$*}] REF2
# u_x_lost: toggle receiver FB -> REF/2 (REF lost: spiloc_lor's lost_tgl).
spl_x [get_clocks FB] [spl_cells {u_x_lost.u_s.s1$*}] REF2
# u_x_clr: two-flop synchroniser pclk -> REF/2 (CLR low, from spiloc_regs' clr).
spl_x [get_clocks pclk] [spl_cells {u_x_clr.s1$*}] REF2
# u_x_clr_rel: two-flop synchroniser REF/2 -> pclk (the sequencer's CLR release).
spl_x [get_clocks REF2] [spl_cells {u_x_clr_rel.s1$*}] pclk
# u_x_oen: two-flop synchroniser of the OEN pin into pclk; its REF/2 half (the sequencer's enable)
# crosses, its pclk half (power control's allow) is timed as synchronous.
spl_x [get_clocks REF2] [spl_cells {u_x_oen.s1$*}] pclk
# u_x_lor: two-flop synchroniser FB -> pclk (lor_fb, for STATUS.LOR).
spl_x [get_clocks FB] [spl_cells {u_x_lor.s1$*}] pclk
# u_x_lock: two-flop synchroniser of the LOCK pin into pclk: its REF/2 terms (LOCKED, lock_ok)
# and FB term (lor_fb) cross; the watchdog's term (pclk) is synchronous.
spl_x [get_clocks {REF2 FB}] [spl_cells {u_x_lock.s1$*}] pclk
# u_x_ref_fb: two-flop synchroniser REF/2 -> FB: REF/2 itself (the toggle's output, the clock's
# own source pin, so the timer starts the path on REF2).
spl_x [get_clocks REF2] [spl_cells {u_x_ref_fb.s1$*}] FB
# u_x_ref_p: two-flop synchroniser REF/2 -> pclk (REF/16, rdiv[2], for the watchdog).
spl_x [get_clocks REF2] [spl_cells {u_x_ref_p.s1$*}] pclk
# u_x_win_cal, u_x_win_ld: the count windows' requests REF/2 -> FB8 (two-flop synchronisers).
spl_x [get_clocks REF2] [spl_cells {u_x_win_cal.s1$*}] FB8
spl_x [get_clocks REF2] [spl_cells {u_x_win_ld.s1$*}]  FB8
# u_x_ack_cal, u_x_ack_ld: the gates' echoes FB8 -> REF/2 (two-flop synchronisers).
spl_x [get_clocks FB8] [spl_cells {u_x_ack_cal.s1$*}] REF2
spl_x [get_clocks FB8] [spl_cells {u_x_ack_ld.s1$*}]  REF2
# The counters' bits, read on REF/2 by spiloc_fwin only while the window's request and its echo
# (u_x_win_*, u_x_ack_*) are both low, when the counter stands still: the read is two REF/2
# cycles (31 ns) after the echo fell, and the ripple settles within 8 ns of the gate's last edge;
# bound one REF/2 cycle from FB8's edge, the ripple up to the stage included (the timer counts it
# in the arrival).
foreach c {cal ld} {
  set fc [spl_cells [format {u_fcount_%s.*$_DFF*} $c]]
  set w [expr {$c eq "cal" ? "u_seq.u_win" : "u_lockdet.u_win"}]
  set rd [concat [spl_cells "$w.base*"] [spl_cells "$w.count*"]]
  spl_x $fc $rd REF2
}
# The ripple stages' reset (u_x_rst_f8's output, on FB8): it is released while their clocks stand
# still (stage 0 is held low in reset, and its gate, u_x_win_*, is in the same reset and opens
# no earlier than the third FB8 edge after the release), so no ripple edge falls near it. The
# timer would set the release against the ripple's latency: recovery bounded by one FB8 cycle
# on the data path, removal removed. Stage 0 (on FB8 itself) keeps both checks.
if {$spl_built} {
  foreach c {cal ld} {
    set rp [spl_pins [format {u_fcount_%s.g_rip*/RESET_B} $c]]
    set_max_delay $::spl_T(FB8) -ignore_clock_latency -from [get_clocks FB8] -to $rp
    set_false_path -hold -from [get_clocks FB8] -to $rp
  }
}
# Reset synchronisers: asserted asynchronously from another domain, released on their own clock.
# u_x_rst_seq: rst_n AND power control's run (pclk) -> REF/2.
spl_x [get_clocks pclk] [spl_pins {u_x_rst_seq.*/RESET_B}] REF2
# u_x_rst_fb, u_x_rst_f8: rst_n AND the sequencer's RSTB (REF/2) -> FB, FB8.
spl_x [get_clocks REF2] [spl_pins {u_x_rst_fb.*/RESET_B}] FB
spl_x [get_clocks REF2] [spl_pins {u_x_rst_f8.*/RESET_B}] FB8
# u_x_lor_r2: rst_n AND NOT LOR (lor_fb on FB, the watchdog on pclk) -> REF/2 (lock_ok's veto).
spl_x [get_clocks {FB pclk}] [spl_pins {u_x_lor_r2.*/RESET_B}] REF2
