// danpi modulator model

`timescale 1ns / 10ps

module danpi_model (
  input  logic clk,
  input  real  vin,
  input  real  vdda,
  input  logic rst_int,
  input  logic first,
  output logic d
);

  real    a0_share;
  real    a0_cycles;
  real    settle_error;
  real    offset_mv;
  real    noise_mv;
  integer seed;
  real    decision_ns;
  real    regeneration_ns;
  real    decision_min_ns;
  real    ph1_delay_ns;
  real    reset_fraction;

  real    s;
  real    gain;
  real    keep;
  real    reset_keep;
  real    vref;
  real    noise;
  real    overdrive;
  real    magnitude;
  real    decision_time;
  logic   next_d;
  logic   d_held;
  logic   first_held;
  logic   rst_int_held;
  logic   phase1;
  integer decision_count;

  // Read one required real plusarg
  task automatic read_real(input string name, output real value);
    string text;
    string rest;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "danpi_model: +%s is missing", name);
    if ($sscanf(text, "%f%s", value, rest) != 1 || value != value
        || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "danpi_model: +%s=%s is not a number", name, text);
  endtask

  initial begin
    string text;
    string rest;

    read_real("a0_share", a0_share);
    read_real("a0_cycles", a0_cycles);
    read_real("settle_error", settle_error);
    read_real("offset_mv", offset_mv);
    read_real("noise_mv", noise_mv);
    read_real("decision_ns", decision_ns);
    read_real("regeneration_ns", regeneration_ns);
    read_real("decision_min_ns", decision_min_ns);
    read_real("ph1_delay_ns", ph1_delay_ns);
    read_real("reset_fraction", reset_fraction);
    if (!$value$plusargs("seed=%s", text) || $sscanf(text, "%d%s", seed, rest) != 1)
      $fatal(1, "danpi_model: +seed must be given as an integer");
    if (a0_share <= 0.0 || a0_cycles <= 0.0 || reset_fraction < 0.0 || noise_mv < 0.0)
      $fatal(1, "danpi_model: a0_share, a0_cycles, reset_fraction or noise_mv is out of range");

    gain = (1.0 - settle_error) / (a0_share + 1.0);
    keep = 1.0 - 1.0 / (a0_cycles + 1.0);
    reset_keep = $sqrt(reset_fraction);
    s = 0.0;
    d = 1'b0;
    phase1 = 1'b0;
    decision_count = 0;
  end

  // Decide in phase 1 on the state left by the previous share
  always @(posedge clk) begin
    noise = 1.0e-3 * noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
    overdrive = -s - 1.0e-3 * offset_mv + noise;
    next_d = overdrive > 0.0;
    phase1 = 1'b1;
    decision_count = decision_count + 1;

    // A zero overdrive never resolves, so d keeps its old value
    if (overdrive != 0.0) begin
      magnitude = overdrive > 0.0 ? overdrive : -overdrive;
      decision_time = decision_ns + regeneration_ns * $ln(1.0e-3 / magnitude);
      if (decision_time < decision_min_ns)
        decision_time = decision_min_ns;
      fork
        resolve(decision_count, next_d, ph1_delay_ns + decision_time);
      join_none
    end
  end

  // Latch the decision unless ph1 fell first
  task automatic resolve(input integer count, input logic value, input real delay);
    #(delay);
    if (phase1 && count == decision_count)
      d = value;
  endtask

  // Share in phase 2 with the controls held from phase 1
  always @(negedge clk) begin
    phase1 = 1'b0;
    d_held = d;
    first_held = first;
    rst_int_held = rst_int;

    if (rst_int_held) begin
      s = reset_keep * s;
    end else if (first_held) begin
      s = reset_keep * s;
      vref = 0.0;
      s = keep * s + gain * (vref - vin);
    end else begin
      vref = d_held ? vdda : -vdda;
      s = keep * s + gain * (vref - vin);
    end
  end

endmodule
