`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 31.25;
  localparam real INPUT_DELAY = 8.0;    // retimed bits move 5.5 to 10 ns after the edge
  localparam real RECORD_DELAY = 4.0;
  localparam int MAX_CLOCKS = 1 << 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic y1 = 1'b0;
  logic [3:0] y2 = 4'b0000;
  logic signed [17:0] dout;
  logic y1_raw;
  logic [3:0] y2_raw;

  hebquill_dsp dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  logic [4:0] stream [MAX_CLOCKS];
  string stream_file;
  string words_file;
  int clocks;
  int test_block;
  int words;

  initial begin
    if (!$value$plusargs("stream=%s", stream_file) || !$value$plusargs("words=%s", words_file)
        || !$value$plusargs("clocks=%d", clocks) || !$value$plusargs("test_block=%d", test_block))
      $fatal(1, "needs +stream +words +clocks +test_block");
    if (clocks < 1 || clocks > MAX_CLOCKS || test_block < 1)
      $fatal(1, "clocks must lie in 1 to %0d and test_block be positive", MAX_CLOCKS);
    $readmemb(stream_file, stream, 0, clocks - 1);
    words = $fopen(words_file, "w");
    if (words == 0)
      $fatal(1, "cannot write %s", words_file);

    // RESET
    repeat (3) @(posedge clk);
    #(INPUT_DELAY);
    rst_n = 1'b1;

    // STREAM
    // Row n is applied after edge n-1 and taken at edge n, and the outputs are recorded after edge n.
    for (int n = 0; n < clocks; n++) begin
      {y1, y2} = stream[n];
      test = (n / test_block) % 2;
      @(posedge clk);
      #(RECORD_DELAY);
      $fdisplay(words, "%0d %b %b", dout, y1_raw, y2_raw);
      #(INPUT_DELAY - RECORD_DELAY);
    end

    $fclose(words);
    $finish;
  end

endmodule
