// danpi modulator model with the decimator

`timescale 1ns / 10ps

module danpi_model_tb;

  localparam int MAX_VALUES = 1024;
  localparam real TWO_PI = 6.283185307179586;

  logic       clk;
  logic       rst_n;
  logic       length;
  logic       d;
  logic       rst_int;
  logic       first;
  logic [9:0] code;
  logic       valid;
  real        vin;
  real        vdda;

  real    clock_ns;
  string  input_kind;
  real    amplitude_v;
  real    frequency_hz;
  real    values [0:MAX_VALUES-1];
  integer value_count;
  integer conversions;
  integer cycles;
  string  codes_path;
  integer codes_file;
  integer started;
  integer done;
  integer idle_cycles;

  danpi_decimator decimator (
    .clk(clk), .rst_n(rst_n), .length(length), .d(d),
    .rst_int(rst_int), .first(first), .code(code), .valid(valid)
  );

  danpi_model modulator (
    .clk(clk), .vin(vin), .vdda(vdda), .rst_int(rst_int), .first(first), .d(d)
  );

  // Read one required real plusarg
  task automatic read_real(input string name, output real value);
    string text;
    string rest;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "danpi_model_tb: +%s is missing", name);
    if ($sscanf(text, "%f%s", value, rest) != 1 || value != value
        || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "danpi_model_tb: +%s=%s is not a number", name, text);
  endtask

  // Read one required integer plusarg
  task automatic read_integer(input string name, output integer value);
    string text;
    string rest;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "danpi_model_tb: +%s is missing", name);
    if ($sscanf(text, "%d%s", value, rest) != 1)
      $fatal(1, "danpi_model_tb: +%s=%s is not an integer", name, text);
  endtask

  // Split a comma-separated list of volts
  task automatic read_list(input string name);
    string text;
    string item;
    string rest;
    integer start;
    integer position;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "danpi_model_tb: +%s is missing", name);
    value_count = 0;
    start = 0;
    for (position = 0; position <= text.len(); position++) begin
      if (position == text.len() || text[position] == 8'h2c) begin
        if (value_count == MAX_VALUES)
          $fatal(1, "danpi_model_tb: +%s holds more than %0d values", name, MAX_VALUES);
        item = text.substr(start, position - 1);
        if (position == start || $sscanf(item, "%f%s", value, rest) != 1
            || value != value || value > 1.0e300 || value < -1.0e300)
          $fatal(1, "danpi_model_tb: +%s=%s has an unreadable value", name, text);
        values[value_count] = value;
        value_count++;
        start = position + 1;
      end
    end
  endtask

  // Read the run's settings
  initial begin
    integer long_flag;

    read_real("clock_ns", clock_ns);
    read_real("vdda_v", vdda);
    read_integer("length", long_flag);
    read_integer("conversions", conversions);
    if (!$value$plusargs("codes=%s", codes_path) || codes_path.len() == 0)
      $fatal(1, "danpi_model_tb: +codes is missing");
    if (!$value$plusargs("input=%s", input_kind))
      $fatal(1, "danpi_model_tb: +input is missing");

    if (clock_ns <= 0.0 || vdda <= 0.0)
      $fatal(1, "danpi_model_tb: +clock_ns and +vdda_v must be positive");
    if (long_flag != 0 && long_flag != 1)
      $fatal(1, "danpi_model_tb: +length must be 0 or 1");
    if (conversions < 1)
      $fatal(1, "danpi_model_tb: +conversions must be at least 1");
    length = long_flag[0];
    cycles = length ? 256 : 1024;

    if (input_kind == "dc") begin
      read_real("vin_v", values[0]);
      value_count = 1;
    end else if (input_kind == "sine") begin
      read_real("amplitude_v", amplitude_v);
      read_real("frequency_hz", frequency_hz);
    end else if (input_kind == "sequence") begin
      read_list("vin_list");
      if (conversions > value_count)
        $fatal(1, "danpi_model_tb: %0d conversions need as many values in +vin_list",
               conversions);
    end else begin
      $fatal(1, "danpi_model_tb: +input=%s is not dc, sine or sequence", input_kind);
    end

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "danpi_model_tb: cannot write %s", codes_path);
  end

  // Run the clock and release the reset inside a cycle
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    vin = 0.0;
    started = 0;
    done = 0;
    idle_cycles = 0;
    #1;
    fork
      forever #(clock_ns / 2.0) clk = ~clk;
      #(3.25 * clock_ns) rst_n = 1'b1;
    join
  end

  // Start each conversion's input as the reset of the integrator ends
  always @(negedge rst_int) begin
    if (input_kind != "sine")
      vin = values[input_kind == "dc" ? 0 : started];
    started++;
  end

  // Set the sine to its value at the coming falling edge, where the model samples it
  always @(posedge clk) begin
    if (input_kind == "sine")
      vin = amplitude_v * $sin(TWO_PI * frequency_hz * 1.0e-9 * ($realtime + clock_ns / 2.0));
  end

  // Write each code and stop after the last one
  always @(negedge clk) begin
    if (rst_n) begin
      idle_cycles++;
      if (idle_cycles > 2 * cycles + 8)
        $fatal(1, "danpi_model_tb: no valid within %0d cycles", 2 * cycles + 8);
    end
    if (valid) begin
      $fwrite(codes_file, "%0d\n", code);
      done++;
      idle_cycles = 0;
      if (done == conversions) begin
        $fclose(codes_file);
        $display("conversions = %0d", done);
        $finish;
      end
    end
  end

endmodule
