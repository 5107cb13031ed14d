// danpi conversion control and decimator

`timescale 1ns / 10ps

module danpi_decimator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       length,
  input  logic       d,
  output logic       rst_int,
  output logic       first,
  output logic [9:0] code,
  output logic       valid
);

  logic       sync_stage;
  logic       run;
  logic [1:0] length_sync;
  logic       short_run;
  logic [9:0] cycle;
  logic [9:0] ones;
  logic       decision;
  logic       armed;
  logic       last_cycle;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_stage <= 1'b0;
      run        <= 1'b0;
    end else begin
      sync_stage <= 1'b1;
      run        <= sync_stage;
    end
  end

  // Synchronise the length pin
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      length_sync <= 2'b00;
    else
      length_sync <= {length_sync[0], length};
  end

  // Sample the comparator in the middle of the cycle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      decision <= 1'b0;
    else
      decision <= d;
  end

  assign last_cycle = short_run ? (cycle == 10'd255) : (cycle == 10'd1023);

  // Sequence the conversion
  // rst_int is high in cycle 0 and first in cycle 1. Cycle 0 ends by loading the
  // count of ones plus its own decision, so code and valid change at the start of
  // cycle 1. The decision sampled in cycle 1 is dropped because ones is still clear.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= 10'd0;
      rst_int   <= 1'b1;
      first     <= 1'b0;
      short_run <= 1'b0;
      ones      <= 10'd0;
      code      <= 10'd0;
      valid     <= 1'b0;
      armed     <= 1'b0;
    end else if (!run) begin
      cycle   <= 10'd0;
      rst_int <= 1'b1;
      first   <= 1'b0;
      ones    <= 10'd0;
      valid   <= 1'b0;
    end else if (cycle == 10'd0) begin
      cycle     <= 10'd1;
      rst_int   <= 1'b0;
      first     <= 1'b1;
      short_run <= length_sync[1];
      ones      <= 10'd0;
      code      <= ones + {9'd0, decision};
      valid     <= armed;
      armed     <= 1'b1;
    end else begin
      cycle <= last_cycle ? 10'd0 : cycle + 10'd1;
      first <= 1'b0;
      valid <= 1'b0;
      if (last_cycle)
        rst_int <= 1'b1;
      if (cycle != 10'd1)
        ones <= ones + {9'd0, decision};
    end
  end

endmodule
