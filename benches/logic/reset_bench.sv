`timescale 1ns / 1ps

module reset_bench;

  localparam real PERIOD = 31.25;
  localparam real INPUT_DELAY = 8.0;
  localparam real CHECK_DELAY = 4.0;
  localparam int CLOCKS_IN_RESET = 8;
  localparam int CLOCKS_RUNNING = 200;

  logic clk = 1'b0;
  logic rst_n;
  logic test;
  logic y1;
  logic [3:0] y2;
  logic signed [17:0] dout;
  logic y1_raw;
  logic [3:0] y2_raw;

  hebquill_dsp dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int seed = 7;
  int unknowns = 0;
  int checks = 0;

  task automatic check_outputs(input string phase);
    checks++;
    if ($isunknown(dout)) begin
      unknowns++;
      $display("%s: dout = %b at %0t", phase, dout, $time);
    end
    if ($isunknown(y1_raw)) begin
      unknowns++;
      $display("%s: y1_raw = %b at %0t", phase, y1_raw, $time);
    end
    if ($isunknown(y2_raw)) begin
      unknowns++;
      $display("%s: y2_raw = %b at %0t", phase, y2_raw, $time);
    end
  endtask

  task automatic drive_random();
    {test, y1, y2} = $random(seed);
  endtask

  task automatic drive_unknown();
    test = 1'bx;
    y1 = 1'bx;
    y2 = 4'bxxxx;
  endtask

  task automatic clock_and_check(input string phase, input int clocks, input bit unknown_inputs);
    for (int n = 0; n < clocks; n++) begin
      if (unknown_inputs)
        drive_unknown();
      else
        drive_random();
      @(posedge clk);
      #(CHECK_DELAY);
      check_outputs(phase);
      #(INPUT_DELAY - CHECK_DELAY);
    end
  endtask

  initial begin
    // POWER-UP RESET
    // Registers start unknown, reset is asserted between edges and the inputs stay unknown.
    drive_unknown();
    rst_n = 1'bx;
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted");
    clock_and_check("reset, unknown inputs", CLOCKS_IN_RESET, 1);
    clock_and_check("reset, random inputs", CLOCKS_IN_RESET, 0);

    // RELEASE
    drive_random();
    rst_n = 1'b1;
    clock_and_check("after release", CLOCKS_RUNNING, 0);

    // RESET WHILE RUNNING
    // Asserted between edges with unknown inputs, which stay unknown after release until 2 ns
    // before the next edge.
    #(PERIOD / 3);
    rst_n = 1'b0;
    drive_unknown();
    #1;
    check_outputs("reset asserted while running");
    clock_and_check("second reset, unknown inputs", CLOCKS_IN_RESET, 1);
    rst_n = 1'b1;
    #1;
    check_outputs("second release");
    #(PERIOD - INPUT_DELAY - 3.0);
    clock_and_check("after second release", CLOCKS_RUNNING, 0);

    $display("output checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    if (unknowns > 0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
