`timescale 1ns / 1ps

module cutring_ctrl_tb;

  localparam realtime PERIOD = 25.0;  // 40 MHz
  localparam int SYNC_STAGES = 2;     // tx_on synchroniser
  localparam int RESET_STAGES = 2;    // rst_n release synchroniser
  localparam int DEFAULT_WAKE = 3;
  localparam int SEED = 20261219;
  localparam int RANDOM_BURSTS = 60;
  localparam int MAX_CYCLES = 20000;

  logic clk = 1'b0;
  logic rst_n;
  logic tx_on = 1'b0;
  logic en;
  logic ready;

  cutring_ctrl dut (
      .clk,
      .rst_n,
      .tx_on,
      .en,
      .ready
  );

`ifdef WAKE_CYCLES
  defparam dut.WAKE_CYCLES = `WAKE_CYCLES;
`endif

  always #(PERIOD / 2) clk = ~clk;

  // CLOCK EDGES
  // The count moves in the active region, before the sequencer's flops update, so an output that
  // changes on edge k reads edges == k.
  int edges = 0;
  realtime edge_time = -1.0;

  always @(posedge clk) begin
    edges++;
    edge_time = $realtime;
  end

  // OUTPUT MONITOR
  int wake;
  int en_rises, en_falls, ready_rises, ready_falls;
  int en_rise_edge, en_fall_edge, ready_rise_edge, ready_fall_edge;
  int off_edge_changes = 0;
  int early_ready = 0;
  int ready_without_en = 0;
  int unknown_after_reset = 0;

  always @(en) begin
    if (rst_n === 1'b1 && $realtime != edge_time) off_edge_changes++;
    if (en === 1'b1) begin
      en_rises++;
      en_rise_edge = edges;
    end else if (en === 1'b0 && $realtime > 0) begin
      en_falls++;
      en_fall_edge = edges;
    end
  end

  always @(ready) begin
    if (rst_n === 1'b1 && $realtime != edge_time) off_edge_changes++;
    if (ready === 1'b1) begin
      ready_rises++;
      ready_rise_edge = edges;
      if (en !== 1'b1 || edges - en_rise_edge < wake) early_ready++;
    end else if (ready === 1'b0 && $realtime > 0) begin
      ready_falls++;
      ready_fall_edge = edges;
    end
  end

  always @(negedge clk) begin
    if (ready === 1'b1 && en !== 1'b1) ready_without_en++;
    if (rst_n === 1'b1 && ($isunknown(en) || $isunknown(ready))) unknown_after_reset++;
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    if (pass) $display("check %s pass", name);
    else begin
      failures++;
      $display("check %s fail %s", name, detail);
    end
  endtask

  task automatic clear_counts();
    en_rises = 0;
    en_falls = 0;
    ready_rises = 0;
    ready_falls = 0;
    en_rise_edge = -1;
    en_fall_edge = -1;
    ready_rise_edge = -1;
    ready_fall_edge = -1;
  endtask

  function automatic string edge_text(int rises, int rise, int falls, int fall);
    return $sformatf("rises=%0d at %0d falls=%0d at %0d", rises, rise, falls, fall);
  endfunction

  // Expected outputs for tx_on sampled high on edges first to last. en rises SYNC_STAGES edges after the
  // first and falls one edge after the request leaves the synchroniser. ready needs the request on
  // wake + 1 edges, since en takes the first.
  task automatic expect_burst(input string name, input int first, input int last);
    int sampled = last - first + 1;
    int en_rise = first + SYNC_STAGES;
    int fall = last + SYNC_STAGES + 1;
    int ready_rise = en_rise + wake;
    string seen_en = edge_text(en_rises, en_rise_edge, en_falls, en_fall_edge);
    string seen_ready = edge_text(ready_rises, ready_rise_edge, ready_falls, ready_fall_edge);

    if (sampled <= 0) begin
      check({name, "_en"}, en_rises == 0 && en_falls == 0, {"expected no en, saw ", seen_en});
      check({name, "_ready"}, ready_rises == 0, {"expected no ready, saw ", seen_ready});
      return;
    end

    check({name, "_en"}, en_rises == 1 && en_rise_edge == en_rise && en_falls == 1 && en_fall_edge == fall,
          {$sformatf("expected rise at %0d and fall at %0d, saw ", en_rise, fall), seen_en});
    if (sampled > wake)
      check({name, "_ready"},
            ready_rises == 1 && ready_rise_edge == ready_rise && ready_falls == 1 && ready_fall_edge == fall,
            {$sformatf("expected rise at %0d and fall at %0d, saw ", ready_rise, fall), seen_ready});
    else
      check({name, "_ready"}, ready_rises == 0,
            {$sformatf("request held for %0d edges, expected no ready, saw ", sampled), seen_ready});
  endtask

  // One request: tx_on rises rise_phase after a clock edge and stays high for high_time. The phases
  // keep clear of the edges, where zero-delay RTL would race the testbench.
  task automatic burst(input string name, input realtime rise_phase, input realtime high_time);
    int first;
    int last;

    clear_counts();
    @(posedge clk);
    #(rise_phase);
    tx_on = 1'b1;
    first = edges + 1;
    #(high_time);
    tx_on = 1'b0;
    last = edges;
    repeat (SYNC_STAGES + 3) @(posedge clk);
    #(1.0);
    expect_burst(name, first, last);
  endtask

  realtime phases[6] = '{0.1, 3.7, 9.2, 12.5, 18.3, 24.9};  // after a rising edge

  function automatic realtime clear_phase(realtime phase);
    if (phase < 0.05) return 0.05;
    if (phase > PERIOD - 0.05) return PERIOD - 0.05;
    return phase;
  endfunction

  // STIMULUS
  initial begin
    int seed;
    int first;
    int release_edge;
    realtime phase;
    realtime length;
    realtime end_phase;

    seed = SEED;
    wake = dut.WAKE_CYCLES;
    clear_counts();

`ifndef WAKE_CYCLES
    check("wake_default", wake == DEFAULT_WAKE, $sformatf("WAKE_CYCLES is %0d, expected %0d", wake, DEFAULT_WAKE));
`endif

    // reset asserted before the first clock edge, then released between edges
    #(1.0);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(7.0);
    check("reset_outputs_low", en === 1'b0 && ready === 1'b0, $sformatf("en=%b ready=%b in reset", en, ready));
    rst_n = 1'b1;
    repeat (RESET_STAGES + 2) @(posedge clk);
    #(1.0);
    check("idle_after_reset", en_rises == 0 && ready_rises == 0, "output rose with tx_on low");

    // long requests at several phases of the clock
    foreach (phases[rise]) begin
      burst($sformatf("long_rise%0d", rise), phases[rise], (wake + 6) * PERIOD + phases[(rise + 2) % 6]);
    end

    // requests held for 1 to wake + 1 sampling edges
    for (int held = 1; held <= wake + 1; held++) begin
      burst($sformatf("held%0d", held), 6.0, (held - 1) * PERIOD + 29.0);
    end

    // pulses shorter than a clock cycle, between two edges and across one
    burst("pulse_between_edges", 4.0, 15.0);
    burst("pulse_across_edge", 20.0, 10.0);
    burst("glitch_across_edge", 24.9, 0.2);
    burst("glitch_between_edges", 12.0, 0.2);

    // random phases and lengths from a fixed seed
    for (int index = 0; index < RANDOM_BURSTS; index++) begin
      phase = clear_phase(($unsigned($random(seed)) % 25000) / 1000.0);
      length = 0.2 + ($unsigned($random(seed)) % ((wake + 4) * 25000)) / 1000.0;
      end_phase = phase + length - $floor((phase + length) / PERIOD) * PERIOD;
      if (end_phase < 0.05 || end_phase > PERIOD - 0.05) length += 0.1;
      burst($sformatf("random%0d", index), phase, length);
    end

    // reset during a burst clears both outputs at once
    clear_counts();
    @(posedge clk);
    #(5.0);
    tx_on = 1'b1;
    repeat (SYNC_STAGES + wake + 3) @(posedge clk);
    #(9.0);
    check("burst_before_reset", en === 1'b1 && ready === 1'b1, $sformatf("en=%b ready=%b", en, ready));
    rst_n = 1'b0;
    #(0.01);
    check("reset_clears_at_once", en === 1'b0 && ready === 1'b0, $sformatf("en=%b ready=%b", en, ready));

    // tx_on held high through reset: en only after the release and both synchronisers
    clear_counts();
    repeat (4) @(posedge clk);
    check("request_held_in_reset", en_rises == 0 && ready_rises == 0, "output rose in reset");
    #(11.0);
    rst_n = 1'b1;
    release_edge = edges + 1;
    repeat (RESET_STAGES + SYNC_STAGES + wake + 3) @(posedge clk);
    #(1.0);
    first = release_edge + RESET_STAGES;
    check("release_en", en_rises == 1 && en_rise_edge == first + SYNC_STAGES,
          $sformatf("expected en at edge %0d, saw %s", first + SYNC_STAGES,
                    edge_text(en_rises, en_rise_edge, en_falls, en_fall_edge)));
    check("release_ready", ready_rises == 1 && ready_rise_edge == first + SYNC_STAGES + wake,
          $sformatf("expected ready at edge %0d, saw %s", first + SYNC_STAGES + wake,
                    edge_text(ready_rises, ready_rise_edge, ready_falls, ready_fall_edge)));
    clear_counts();
    #(3.0);
    tx_on = 1'b0;
    last_edge_check(edges);

    // properties watched over the whole run
    check("outputs_on_clock_edges", off_edge_changes == 0,
          $sformatf("%0d output changes away from a clock edge", off_edge_changes));
    check("ready_after_wake", early_ready == 0, $sformatf("%0d ready rises before %0d cycles of en", early_ready, wake));
    check("ready_only_with_en", ready_without_en == 0, $sformatf("ready high with en low at %0d samples", ready_without_en));
    check("known_outputs", unknown_after_reset == 0,
          $sformatf("en or ready unknown at %0d samples out of reset", unknown_after_reset));

    $display("summary wake=%0d checks=%0d failures=%0d", wake, checks, failures);
    $finish(0);
  end

  // Falling request after the held-through-reset burst: en and ready fall together.
  task automatic last_edge_check(input int last);
    repeat (SYNC_STAGES + 3) @(posedge clk);
    #(1.0);
    check("release_fall", en_falls == 1 && ready_falls == 1 && en_fall_edge == last + SYNC_STAGES + 1 &&
          ready_fall_edge == en_fall_edge,
          $sformatf("expected both to fall at edge %0d, saw en %s, ready %s", last + SYNC_STAGES + 1,
                    edge_text(en_rises, en_rise_edge, en_falls, en_fall_edge),
                    edge_text(ready_rises, ready_rise_edge, ready_falls, ready_fall_edge)));
  endtask

  // WATCHDOG
  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    $display("timeout after %0d cycles", MAX_CYCLES);
    $finish(0);
  end

endmodule
