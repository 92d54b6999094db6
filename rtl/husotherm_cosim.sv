// Husotherm logic for ngspice co-simulation

`timescale 1ns / 1ps

// The Icarus shim passes each port in one 32-bit word, so mu stays out of the
// output vector and is printed with every result instead.
module husotherm_cosim (
  input  logic [15:0] pins_in,
  output logic [19:0] pins_out
);

  logic clk;
  logic rst_n;
  logic start;
  logic bitstream;
  logic signed [11:0] trim;
  logic enable;
  logic clk_a;
  logic busy;
  logic signed [13:0] temp;
  logic ready;
  logic final_result;
  logic invalid;
  logic [16:0] mu;

  // Unpack in the order of the d_cosim instance, first pin most significant
  assign {clk, rst_n, start, bitstream, trim} = pins_in;
  assign pins_out = {enable, clk_a, busy, ready, final_result, invalid, temp};

  husotherm_digital logic_core (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .bitstream(bitstream),
    .trim(trim),
    .enable(enable),
    .clk_a(clk_a),
    .busy(busy),
    .temp(temp),
    .ready(ready),
    .\final (final_result),
    .invalid(invalid),
    .mu(mu)
  );

  // Print the progress of a long run every 50 edges of a request
  int edges = 0;
  always @(posedge clk) begin
    edges <= busy ? edges + 1 : 0;
    if (busy && edges % 50 == 0)
      $display("husotherm_digital progress at %0.3f us: edge %0d of 562", $realtime / 1000.0, edges);
  end

  // Print each result into the simulator log
  always @(posedge ready)
    $display("husotherm_digital result at %0.3f us: final %0d, invalid %0d, temp_code %0d, mu %0d",
             $realtime / 1000.0, final_result, invalid, temp, mu);

endmodule
