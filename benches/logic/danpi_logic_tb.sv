// danpi logic testbench

`timescale 1ns / 10ps

module danpi_logic_tb;

  localparam real PERIOD = 100.0;
  localparam real VDDA = 1.2;
  localparam real CODE_TOLERANCE = 1.0;
  localparam int  WAIT_LIMIT = 2200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       length = 1'b1;
  logic       d;
  logic       rst_int;
  logic       first;
  logic [9:0] code;
  logic       valid;
  real        vin = 0.0;
  real        vdda = VDDA;

  danpi_decimator dut (
    .clk, .rst_n, .length, .d, .rst_int, .first, .code, .valid
  );

  danpi_model modulator (
    .clk, .vin, .vdda, .rst_int, .first, .d
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count checks and failures by case
  string case_name = "none";
  int    failures = 0;
  int    cases = 0;
  int    case_failures;
  int    case_checks;
  int    case_codes;
  string missed[$];

  function automatic void check(input bit ok, input string what);
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, what);
    end
  endfunction

  // Predict the outputs
  // The reference follows the cycles from rst_n, length and the clock alone, and counts
  // the model's decisions as the decimator must.
  int  edges;
  int  cycle;
  int  cycles;
  int  ones;
  bit  armed;
  bit  decision;
  bit  length_taken[$];
  bit  expect_rst_int = 1'b1;
  bit  expect_first = 1'b0;
  bit  expect_valid = 1'b0;
  int  expect_code;
  bit  code_known;
  int  held_code;
  real conversion_vin;
  bit  conversion_clean;

  task automatic clear_reference();
    edges = 0;
    cycle = 0;
    cycles = 1024;
    ones = 0;
    armed = 1'b0;
    decision = 1'b0;
    length_taken.delete();
    expect_rst_int = 1'b1;
    expect_first = 1'b0;
    expect_valid = 1'b0;
    code_known = 1'b0;
    conversion_clean = 1'b0;
  endtask

  initial clear_reference();

  always @(negedge rst_n) clear_reference();

  // Sample the decision on the falling edge, as the decimator must
  always @(negedge clk)
    if (rst_n)
      decision = d;

  // Judge a finished conversion against its ideal code
  // Beyond full scale the end code is required exactly.
  task automatic judge_ideal(input int count, input int span, input real input_v);
    real ideal;
    real tolerance;
    ideal = (span - 1) * (1.0 + input_v / vdda) / 2.0;
    tolerance = CODE_TOLERANCE;
    if (input_v > vdda || input_v < -vdda) begin
      ideal = input_v > 0.0 ? span - 1 : 0;
      tolerance = 0.0;
    end
    check(count >= ideal - tolerance && count <= ideal + tolerance,
          $sformatf("count %0d of %0d cycles at %0.4f V, ideal %0.2f", count, span, input_v, ideal));
  endtask

  // Step the reference on the rising edge
  always @(posedge clk) begin
    if (rst_n) begin
      edges++;

      // Keep length from the last three edges, the capture takes the oldest
      length_taken.push_back(length);
      if (length_taken.size() > 3)
        void'(length_taken.pop_front());

      // The release passes two flops, so cycle 0 ends on the third edge
      expect_valid = 1'b0;
      if (edges < 3) begin
        cycle = 0;
      end else if (cycle == 0) begin
        expect_code = ones + decision;
        expect_valid = armed;
        if (armed && conversion_clean)
          judge_ideal(expect_code, cycles, conversion_vin);
        armed = 1'b1;
        ones = 0;
        cycles = length_taken[0] ? 256 : 1024;
        cycle = 1;
      end else begin
        if (cycle >= 2)
          ones += decision;
        cycle = cycle + 1 == cycles ? 0 : cycle + 1;
      end
      expect_rst_int = cycle == 0;
      expect_first = cycle == 1 && edges >= 3;
    end
  end

  // Follow the input over each conversion
  always @(negedge clk)
    if (rst_n && edges >= 3) begin
      if (cycle == 1) begin
        conversion_vin = vin;
        conversion_clean = 1'b1;
      end else if (vin != conversion_vin) begin
        conversion_clean = 1'b0;
      end
    end

  // Record conversion lengths and valid pulses seen at the outputs
  int  output_cycles;
  int  output_lengths[$];
  bit  output_started;
  int  valid_edges[$];
  int  valid_codes[$];

  always @(negedge rst_n) begin
    output_started = 1'b0;
    valid_edges.delete();
  end

  // Compare the outputs in the middle of each cycle
  always @(negedge clk) begin
    check(rst_int === expect_rst_int,
          $sformatf("rst_int is %b, expected %b", rst_int, expect_rst_int));
    check(first === expect_first, $sformatf("first is %b, expected %b", first, expect_first));
    check(valid === expect_valid, $sformatf("valid is %b, expected %b", valid, expect_valid));
    if (expect_valid) begin
      case_codes++;
      check(int'(code) === expect_code && !$isunknown(code),
            $sformatf("code is %0d, expected %0d", code, expect_code));
      held_code = expect_code;
      code_known = 1'b1;
    end else if (code_known) begin
      check(int'(code) === held_code && !$isunknown(code),
            $sformatf("code is %0d between valid pulses, expected %0d held", code, held_code));
    end

    if (rst_n) begin
      output_cycles++;
      if (first === 1'b1) begin
        if (output_started)
          output_lengths.push_back(output_cycles);
        output_started = 1'b1;
        output_cycles = 0;
      end
      if (valid === 1'b1) begin
        valid_edges.push_back(edges);
        valid_codes.push_back(int'(code));
      end
    end
  end

  // Check that rst_n acts at once
  always @(negedge rst_n) begin
    #1;
    check(rst_int === 1'b1, $sformatf("rst_int is %b 1 ns after rst_n fell", rst_int));
    check(first === 1'b0, $sformatf("first is %b 1 ns after rst_n fell", first));
    check(valid === 1'b0, $sformatf("valid is %b 1 ns after rst_n fell", valid));
  end

  // Case steps
  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    case_checks = 0;
    case_codes = 0;
    $display("case %s: running", name);
  endtask

  task automatic end_case();
    check(case_codes > 0, "no code was checked");
    cases++;
    if (case_failures == 0) begin
      $display("case %s: pass (%0d checks, %0d codes)", case_name, case_checks, case_codes);
    end else begin
      missed.push_back(case_name);
      $display("case %s: miss (%0d of %0d checks failed)", case_name, case_failures, case_checks);
    end
  endtask

  // Wait for the middle of a cycle of the reference
  task automatic wait_cycle(input int index);
    int count;
    count = 0;
    do begin
      @(negedge clk);
      count++;
    end while (!(edges >= 3 && cycle == (index < 0 ? cycles + index : index))
               && count < WAIT_LIMIT);
    if (count >= WAIT_LIMIT)
      check(1'b0, $sformatf("cycle %0d never came", index));
  endtask

  // Change the input between clock edges
  task automatic set_input(input real value);
    #(PERIOD / 4);
    vin = value;
  endtask

  // Run one conversion at an input
  // The input is set in cycle 0, which takes no share, and the task returns in
  // the last cycle so that the next call starts the next conversion.
  task automatic convert(input real value);
    wait_cycle(0);
    set_input(value);
    wait_cycle(-1);
  endtask

  // Let the valid pulse of the conversion under way be checked
  task automatic finish_conversion();
    wait_cycle(0);
    wait_cycle(2);
  endtask

  // Check the lengths of the conversions that end from an index of output_lengths on
  int lengths[$];

  task automatic check_lengths(input int start);
    for (int index = 0; index < lengths.size(); index++) begin
      if (start + index >= output_lengths.size())
        check(1'b0, $sformatf("conversion %0d of the case never ended", index));
      else
        check(output_lengths[start + index] == lengths[index],
              $sformatf("conversion %0d of the case ran %0d cycles, expected %0d",
                        index, output_lengths[start + index], lengths[index]));
    end
  endtask

  // Check the codes of the last valid pulses
  task automatic check_last_codes(input int count, input int expected);
    if (valid_codes.size() < count) begin
      check(1'b0, $sformatf("%0d valid pulses, expected at least %0d", valid_codes.size(), count));
    end else begin
      for (int index = valid_codes.size() - count; index < valid_codes.size(); index++)
        check(valid_codes[index] == expected,
              $sformatf("end code %0d, expected %0d", valid_codes[index], expected));
    end
  endtask

  // Change length on the next rising edge
  // A change on an edge can be taken by the first flop at that edge or at the
  // next one, so both are run. The first lands 10 ps ahead of the edge, the
  // second with the edge itself, after the flops have sampled.
  task automatic length_on_edge(input logic value, input bit taken_at_edge);
    if (taken_at_edge) begin
      #(PERIOD / 2 - 0.01);
      length = value;
    end else begin
      @(posedge clk);
      length <= value;
    end
  endtask

  // Assert rst_n, then release it after some rising edges
  task automatic pulse_reset(input real assert_ns, input int low_edges, input real release_ns);
    #(assert_ns);
    rst_n = 1'b0;
    repeat (low_edges) @(posedge clk);
    #(release_ns);
    rst_n = 1'b1;
  endtask

  // Check that the first valid pulse after a release ends the first whole conversion
  task automatic check_first_valid(input int span);
    if (valid_edges.size() == 0)
      check(1'b0, "no valid pulse after the release");
    else
      check(valid_edges[0] == span + 3,
            $sformatf("first valid pulse on rising edge %0d after the release, expected %0d",
                      valid_edges[0], span + 3));
  endtask

  // Stop a run that hangs
  initial begin
    #20ms;
    $fatal(1, "danpi_logic_tb: the cases did not end within 20 ms");
  end

  int  start;
  real inputs[$];

  initial begin
    // Release from power-up in the middle of a cycle
    begin_case("power_up");
    #(2 * PERIOD + 30.0);
    rst_n = 1'b1;
    convert(0.3);
    convert(-0.6);
    finish_conversion();
    check_first_valid(256);
    end_case();

    begin_case("length_256");
    inputs = '{-0.9, -0.45, 0.0, 0.45, 0.9, 0.0123};
    foreach (inputs[index])
      convert(inputs[index]);
    finish_conversion();
    end_case();

    begin_case("length_1024");
    length = 1'b0;
    inputs = '{0.0, -0.45, 0.9};
    foreach (inputs[index])
      convert(inputs[index]);
    finish_conversion();
    end_case();

    // Switch to 256 at cycle 600 of a 1024-cycle conversion, back at cycle 100 of the next
    begin_case("length_mid_conversion");
    set_input(0.6);
    wait_cycle(600);
    start = output_lengths.size();
    length = 1'b1;
    finish_conversion();
    wait_cycle(100);
    length = 1'b0;
    finish_conversion();
    finish_conversion();
    lengths = '{1024, 256, 1024};
    check_lengths(start);
    end_case();

    // A change on the edge that starts cycle 0 reaches the conversion after
    // the one that this cycle 0 begins
    begin_case("length_cycle0_start_edge");
    set_input(-0.3);
    wait_cycle(-1);
    start = output_lengths.size();
    length_on_edge(1'b1, 1'b1);
    wait_cycle(-1);
    length_on_edge(1'b0, 1'b0);
    finish_conversion();
    finish_conversion();
    finish_conversion();
    lengths = '{1024, 1024, 256, 1024};
    check_lengths(start);
    end_case();

    // The same on the edge that ends cycle 0, where length is captured
    begin_case("length_cycle0_end_edge");
    set_input(0.2);
    wait_cycle(0);
    start = output_lengths.size();
    length_on_edge(1'b1, 1'b1);
    wait_cycle(0);
    length_on_edge(1'b0, 1'b0);
    finish_conversion();
    finish_conversion();
    lengths = '{1024, 1024, 256, 1024};
    check_lengths(start);
    end_case();

    // The synchroniser needs length two edges before cycle 0 ends, so a
    // change in cycle N - 2 reaches the next conversion and one in cycle N - 1
    // the conversion after it
    begin_case("length_before_cycle0");
    set_input(0.75);
    wait_cycle(-2);
    start = output_lengths.size();
    length = 1'b1;
    wait_cycle(-1);
    wait_cycle(-1);
    length = 1'b0;
    finish_conversion();
    finish_conversion();
    finish_conversion();
    lengths = '{1024, 256, 256, 1024};
    check_lengths(start);
    end_case();

    begin_case("back_to_back");
    length = 1'b1;
    start = valid_edges.size();
    inputs = '{-0.9, 0.9, -0.3, 0.6, 0.0, 0.45};
    foreach (inputs[index])
      convert(inputs[index]);
    finish_conversion();
    check(valid_edges.size() - start == 7,
          $sformatf("%0d valid pulses, expected 7", valid_edges.size() - start));
    for (int index = start + 1; index < valid_edges.size(); index++)
      check(valid_edges[index] - valid_edges[index - 1] == 256,
            $sformatf("valid pulses %0d cycles apart, expected 256",
                      valid_edges[index] - valid_edges[index - 1]));
    end_case();

    // Assert rst_n in cycle 120 of a conversion at +0.9 V and convert -0.45 V after it
    begin_case("reset_mid_conversion");
    convert(0.9);
    wait_cycle(120);
    set_input(-0.45);
    pulse_reset(17.0, 3, 66.0);
    finish_conversion();
    finish_conversion();
    check_first_valid(256);
    end_case();

    // Assert rst_n late in cycle 0, before the count of the interrupted conversion is loaded
    begin_case("reset_in_cycle0");
    convert(0.9);
    set_input(-0.45);
    wait_cycle(0);
    pulse_reset(40.0, 2, 20.0);
    finish_conversion();
    finish_conversion();
    check_first_valid(256);
    end_case();

    begin_case("reset_during_valid");
    convert(0.9);
    set_input(-0.45);
    wait_cycle(1);
    pulse_reset(10.0, 1, 80.0);
    finish_conversion();
    finish_conversion();
    check_first_valid(256);
    end_case();

    begin_case("over_range_positive");
    convert(1.1 * VDDA);
    convert(1.1 * VDDA);
    finish_conversion();
    check_last_codes(2, 255);
    length = 1'b0;
    convert(1.1 * VDDA);
    convert(1.1 * VDDA);
    finish_conversion();
    check_last_codes(2, 1023);
    end_case();

    begin_case("over_range_negative");
    convert(-1.1 * VDDA);
    convert(-1.1 * VDDA);
    finish_conversion();
    check_last_codes(2, 0);
    length = 1'b1;
    convert(-1.1 * VDDA);
    convert(-1.1 * VDDA);
    finish_conversion();
    check_last_codes(2, 0);
    end_case();

    foreach (missed[index])
      $display("missed case: %s", missed[index]);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
