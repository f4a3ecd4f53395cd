// Wake sequencer for the cutring mixer: enables the macro on a transmit request and flags when its output has settled.
module cutring_ctrl #(
    parameter int WAKE_CYCLES = 3  // clock cycles from en to ready; 75 ns at 40 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic tx_on,
    output logic en,
    output logic ready
);

  localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

  if (WAKE_CYCLES < 1) begin : g_wake_cycles_check
    $error("WAKE_CYCLES must be at least 1");
  end

  // RESET SYNCHRONISER
  // Asserted at once, released on a clock edge, so no flop sees rst_n rise near an edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // REQUEST SYNCHRONISER
  logic [1:0] request_sync;
  logic       request;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) request_sync <= '0;
    else request_sync <= {request_sync[0], tx_on};
  end

  assign request = request_sync[1];

  // ENABLE AND WAKE COUNT
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en    <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else if (!request) begin
      en    <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else begin
      en <= 1'b1;
      if (count == COUNT_BITS'(WAKE_CYCLES)) ready <= 1'b1;
      else count <= count + 1'b1;
    end
  end

endmodule
