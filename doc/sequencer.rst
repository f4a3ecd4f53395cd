Wake sequencer
==============

cutring_ctrl (rtl/cutring_ctrl.sv) is a small synchronous sequencer on the chip's 40 MHz reference clock. It
takes the transmit request tx_on, which is asynchronous to the clock, drives the macro's en pin, and raises
ready once the macro's output has settled. en and ready both come straight from flops, so neither can glitch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 40 MHz reference clock
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released through a two-flop synchroniser
   * - tx_on
     - input
     - transmit request, asynchronous to clk, synchronised by two flops
   * - en
     - output
     - enable of the macro, to its en pin
   * - ready
     - output
     - high while the macro's output is settled
   * - WAKE_CYCLES
     - parameter
     - clock cycles from en to ready, 3 by default

Timing
------

Edges are rising edges of clk. Edge k is the first edge that samples tx_on high, and edge m the last.

.. list-table::
   :header-rows: 1

   * - Event
     - en
     - ready
   * - tx_on rises
     - rises on edge k + 2
     - rises on edge k + 2 + WAKE_CYCLES, if tx_on is still high then
   * - tx_on falls
     - falls on edge m + 3
     - falls with en
   * - rst_n falls
     - falls at once
     - falls at once
   * - rst_n rises with tx_on high, edge r the first after it
     - rises on edge r + 4
     - rises on edge r + 4 + WAKE_CYCLES

A request that is sampled on n edges holds en high for exactly n cycles, and raises ready only when n is
WAKE_CYCLES + 1 or more. A tx_on pulse shorter than one cycle therefore gives either no en at all or one full
cycle of it. In silicon a request that changes close to an edge can take one cycle more to pass the
synchroniser, which moves en and ready together.

The default of 3 cycles puts ready 75 ns after en. The worst wake-up time of the extracted macro is 37 ns at
slow_cold (burst bench with en from this sequencer, sign-off run of commit 0704735 on the folded view, against
34 ns on the merged view of commit ec9433c), so ready comes 38 ns after the output has settled. The wake-up time runs from en at VDD / 2 to the end of the
first 20 ns window after which every window is within 1 dB of the settled gain. The specification allows
the macro 150 ns of wake-up. A chip that wants ready to rest on that limit and not on the measured time sets
WAKE_CYCLES to 6.

Verification
------------

ctrl_sim (benches/ctrl_sim.py) compiles the RTL with Icarus (iverilog -g2012) and runs two testbenches in
benches/ctrl/. signoff runs it once, with no corners, since the RTL is simulated at zero delay.

- cutring_ctrl_tb.sv checks the table above edge by edge. It runs long requests that rise and fall at six
  phases of the clock, requests held for 1 to WAKE_CYCLES + 1 edges, pulses shorter than a cycle (15, 10 and
  0.2 ns) between two edges and across one, 60 requests of random phase and length from a fixed seed, a
  reset in the middle of a request, and tx_on held high through reset. Over the whole run it also checks that en and ready change only
  on clock edges or at reset, that ready never rises before WAKE_CYCLES cycles of en, and that ready is never
  high without en. It runs at the RTL's default, which it holds to 3, and again at WAKE_CYCLES = 1, 4 and 7.
  Every failed check adds one to ``failures``.
- cutring_ctrl_reset_tb.sv starts with the clock, rst_n and tx_on unknown, asserts reset, holds tx_on unknown
  and then floating during reset, runs one request, and asserts reset again in the middle of it with tx_on
  unknown. From the first clock edge after reset is asserted it samples en and ready on every clock edge and
  every change, and ``unknown_outputs`` counts the outputs that were ever X or Z.

- benches/ctrl/model_wake.sp then runs the sequencer in ngspice through d_cosim (Icarus), with en driving
  the Verilog-A model (model/cutring.va), once with each corner's fitted card from model/params. The baseband
  is held at a DC level, so the output is an LO-rate carrier whose amplitude follows the wake level. Over every
  LO period with ready high the carrier must lie within 1 dB of its settled level, read as the median over the
  35 ns before ready falls, and a card that fails adds one to ``failures``. ``model_wake_margin_ns`` is the
  time from the carrier's last period outside 1 dB to ready's rise, least over the cards (58.6 ns, at
  slow_cold, in the sign-off run of commit ec9433c).

The script stops with an error when a tool is missing, a testbench does not compile or run, a log holds a
line it cannot read or a summary that disagrees with its checks, ngspice reports an error, or en and ready
do not rise and fall once each in the model run. The planted fault
tests/faults/ready_one_cycle_early.patch raises ready one count early and must fail the row logic_bench.

In the burst bench the sequencer drives en. d_cosim runs it in Icarus (``make rtl`` compiles it into
build/rtl/), with the clock, rst_n and tx_on from bench sources through ADC bridges. en leaves through a DAC
bridge with 100 ps edges and two kit inverters, the second of them the fixture's, so the en pin sees an edge
from kit devices. The bench prints ready_after_en_ns and wake_margin_ns (ready_after_en_ns less t_wake_ns).

The sequencer has not been through the kit's OpenROAD flow yet, so its timing rows stand in signoff/pending.

Results
-------

``signoff sim signoff/cutring.toml ctrl_sim --corner tt`` gave ``failures = 0`` and ``unknown_outputs = 0``
(RTL in Icarus, 647 checks over the four wake counts and 72 samples in the reset test).

The burst bench with the sequencer was run at tt and slow_cold only, by
``signoff sim signoff/cutring.toml burst --corner tt,slow_cold -j 2``, with the core extracted and the other
four blocks from their schematics. fast_cold, slow_hot and fast_hot were not run with the sequencer.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
   * - gain_db
     - -5.838
     - -5.682
   * - gain_ref_db
     - -5.837
     - -5.682
   * - t_wake_ns
     - 28
     - 34
   * - ready_after_en_ns
     - 74.93
     - 74.90
   * - wake_margin_ns
     - 46.9
     - 40.9

ready_after_en_ns is 70 to 100 ps short of 75 ns because the en pin follows the sequencer's en through the
DAC bridge and two kit inverters, while ready is read at the bridge. With en from a step at 20 ns the same
bench read 28 ns at tt and 35 ns at slow_cold.
