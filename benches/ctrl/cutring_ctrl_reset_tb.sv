`timescale 1ns / 1ps

module cutring_ctrl_reset_tb;

  localparam realtime PERIOD = 25.0;  // 40 MHz
  localparam int WAKE_SLACK = 8;      // cycles past the synchronisers and the wake count

  logic clk;
  logic rst_n;
  logic tx_on;
  logic en;
  logic ready;
  logic running = 1'b0;

  cutring_ctrl dut (
      .clk,
      .rst_n,
      .tx_on,
      .en,
      .ready
  );

  // CLOCK
  // Unknown until it starts, as from a reference that is still settling.
  initial begin
    #(30.0);
    clk = 1'b0;
    running = 1'b1;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // SAMPLING
  // Armed by the first clock edge after reset is asserted. Every clock edge and every output change
  // after that is a sample.
  logic armed = 1'b0;
  logic en_unknown = 1'b0;
  logic ready_unknown = 1'b0;
  int samples = 0;

  always @(posedge clk) if (rst_n === 1'b0) armed <= 1'b1;

  task automatic sample();
    if (!armed) return;
    samples++;
    if ($isunknown(en)) en_unknown = 1'b1;
    if ($isunknown(ready)) ready_unknown = 1'b1;
  endtask

  always @(clk or en or ready) sample();

  // STIMULUS
  initial begin
    rst_n = 1'bx;
    tx_on = 1'bx;

    // reset asserted from unknown while the clock is still unknown
    #(10.0);
    rst_n = 1'b0;

    // tx_on unknown, then floating, while reset is held
    wait (running);
    repeat (3) @(posedge clk);
    #(5.0);
    tx_on = 1'bz;
    repeat (3) @(posedge clk);
    #(5.0);
    tx_on = 1'b0;

    // release, then one burst
    @(posedge clk);
    #(8.0);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(3.0);
    tx_on = 1'b1;
    repeat (dut.WAKE_CYCLES + WAKE_SLACK) @(posedge clk);

    // reset asserted during the burst with tx_on unknown, then released with tx_on low
    #(4.0);
    rst_n = 1'b0;
    tx_on = 1'bx;
    repeat (4) @(posedge clk);
    #(2.0);
    tx_on = 1'b0;
    @(posedge clk);
    #(6.0);
    rst_n = 1'b1;
    repeat (WAKE_SLACK) @(posedge clk);
    #(1.0);
    sample();

    $display("summary samples=%0d en_unknown=%0d ready_unknown=%0d unknown_outputs=%0d", samples, en_unknown,
             ready_unknown, en_unknown + ready_unknown);
    $finish(0);
  end

endmodule
