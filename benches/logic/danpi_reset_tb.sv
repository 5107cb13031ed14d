// danpi decimator reset test

`timescale 1ns / 10ps

module danpi_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int  AFTER_RELEASE = 3 + 2 * 256 + 4;

  // Shared inputs
  logic       length = 1'b1;
  logic       d = 1'b0;
  logic [7:0] pattern = 8'h5a;

  // Power up with rst_n low from time zero and the clock stopped until 300 ns
  logic       clk_power_up = 1'b0;
  logic       rst_n_power_up;
  wire        rst_int_power_up;
  wire        first_power_up;
  wire  [9:0] code_power_up;
  wire        valid_power_up;

  // Reset from an unknown state with the clock and inputs running
  logic       clk_running = 1'b0;
  logic       rst_n_running = 1'b1;
  wire        rst_int_running;
  wire        first_running;
  wire  [9:0] code_running;
  wire        valid_running;

  danpi_decimator power_up (
    .clk(clk_power_up), .rst_n(rst_n_power_up), .length, .d,
    .rst_int(rst_int_power_up), .first(first_power_up), .code(code_power_up),
    .valid(valid_power_up)
  );

  danpi_decimator running (
    .clk(clk_running), .rst_n(rst_n_running), .length, .d,
    .rst_int(rst_int_running), .first(first_running), .code(code_running),
    .valid(valid_running)
  );

  always #(PERIOD / 2) clk_running = ~clk_running;

  initial begin
    #300;
    forever #(PERIOD / 2) clk_power_up = ~clk_power_up;
  end

  // Drive d as the comparator does, in phase 1
  always @(posedge clk_running) begin
    #30;
    pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    d = pattern[0];
  end

  // Count unknown output bits
  // unknown_outputs sums, over all samples, the bits of rst_int, first, code
  // and valid that are x or z.
  int samples = 0;
  int unknown_outputs = 0;
  int valid_pulses[2] = '{0, 0};
  int unknown_before_reset = 0;
  bit watch[2] = '{1'b0, 1'b0};

  function automatic int unknown_bits(input logic [12:0] value);
    int count;
    count = 0;
    for (int index = 0; index < 13; index++)
      if ($isunknown(value[index]))
        count++;
    return count;
  endfunction

  task automatic sample(input int scenario);
    logic [12:0] value;
    string name;
    int count;
    if (scenario == 0) begin
      value = {rst_int_power_up, first_power_up, code_power_up, valid_power_up};
      name = "power_up";
    end else begin
      value = {rst_int_running, first_running, code_running, valid_running};
      name = "running";
    end
    count = unknown_bits(value);
    samples++;
    unknown_outputs += count;
    if (count > 0)
      $display("unknown at %0.2f ns in %s: rst_int %b first %b code %b valid %b",
               $realtime, name, value[12], value[11], value[10:1], value[0]);
  endtask

  // Sample just after every clock edge and in the middle of every phase
  initial begin
    #0.01;
    forever begin
      if (watch[0])
        sample(0);
      if (watch[1])
        sample(1);
      #(PERIOD / 4);
    end
  end

  // Count valid pulses in the middle of each cycle
  always @(negedge clk_power_up)
    if (watch[0] && valid_power_up === 1'b1)
      valid_pulses[0]++;

  always @(negedge clk_running)
    if (watch[1] && valid_running === 1'b1)
      valid_pulses[1]++;

  // Hold rst_n low from time zero and release it mid-cycle
  initial begin
    rst_n_power_up = 1'b0;
    watch[0] = 1'b1;
    #770;
    rst_n_power_up = 1'b1;
    #0.01;
    sample(0);
    repeat (AFTER_RELEASE) @(posedge clk_power_up);
    watch[0] = 1'b0;
  end

  // Assert rst_n mid-cycle after 20 cycles from the unknown state, release mid-cycle
  initial begin
    #2030;
    unknown_before_reset = unknown_bits({rst_int_running, first_running, code_running,
                                         valid_running});
    rst_n_running = 1'b0;
    watch[1] = 1'b1;
    #0.01;
    sample(1);
    #449.99;
    rst_n_running = 1'b1;
    #0.01;
    sample(1);
    repeat (AFTER_RELEASE) @(posedge clk_running);
    watch[1] = 1'b0;

    #(PERIOD);
    $display("power_up: %0d valid pulses after the release", valid_pulses[0]);
    $display("running: %0d output bits unknown before rst_n fell, %0d valid pulses after the release",
             unknown_before_reset, valid_pulses[1]);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
