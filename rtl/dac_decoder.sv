`timescale 1ns / 1ps

module dac_decoder (
    input  logic        rst_n,
    input  logic        clk,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin
);

  logic [14:0] therm_next;
  logic [3:0]  upper;

  assign upper = code[7:4];

  // thermometer line k-1 is high when code[7:4] >= k
  always_comb begin
    for (int k = 0; k < 15; k++) begin
      therm_next[k] = (upper > k);
    end
  end

  // reset to mid-scale, code 128
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      therm <= 15'h00ff;
      bin   <= 4'h0;
    end else begin
      therm <= therm_next;
      bin   <= code[3:0];
    end
  end

endmodule
