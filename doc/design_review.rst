=========================================
dhow-ramp: second review of the plan
=========================================

The cases below were found by reading the plan against the specification, before any
simulation. Each row gives the failing case, its severity, the fix or the reason for none, and
the run or test that covers it today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only pd was asynchronous. An MCU that drops en and stops clk in the same cycle leaves
       the state and counter where they were, so the next en skips the 150-clock wake and
       integration starts 0.7 us after pd release, long before the biases settle.
     - Serious
     - en low or rst_n low resets every register of dhow_seq asynchronously, and the release
       passes a two-flop synchroniser on clk, so every wake runs in full.
     - seq_sim (rtl/dhow_seq_tb.sv): en dropped at 62 positions in power-down, wake and
       conversion, with the clock stopped, in four orders of en and clock; rst_n pulled low at
       16 positions; rows seq_bench and seq_reset.
   * - 2
     - held = 10 rose with the end level's switches, 1 us before vout had slewed from the
       reset level, so an ADC sampling on the edge read a difference near zero.
     - Serious
     - held = 10 is given only in the last 10 of the end level's 20 clocks, as held = 01 is
       for the reset level.
     - The channel bench takes both read levels from vout at the rising edges of held[0] and
       held[1] (meas/conversion.py); gain_tt and gain_corners judge them.
   * - 3
     - The wake rows named no setting. At csel 3 a 0.4 mV bias drift moves the first sample by
       0.08% of full scale, at csel 0 by 0.39%, so a bench at 2 pF hides a miss.
     - Moderate
     - The wake bench runs at csel 0 with full-scale current.
     - wake (benches/wake.sp), every corner.
   * - 4
     - A line fitted through ngspice's uneven time points weighs the release too little: a
       1.08% release error decaying in 20 ns reads 0.99% instead of 1.07%.
     - Moderate
     - The ramp is interpolated onto a uniform 1 ns grid before the fit.
     - tests/test_ramp.py (uneven points with an early exponential error must read 1.07%).
