// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real Period      = 30517.578;  // ns, 32.768 kHz
  localparam int  ResetCycles = 8;
  localparam int  AfterCycles = 24;

  logic clk = 1'b0;
  logic rst_n;
  logic cross_in = 1'b0;
  logic mode = 1'b1;
  wire  boost, freeze, valid;
  int   samples = 0, unknowns = 0;

  sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .\cross (cross_in),
    .mode   (mode),
    .boost  (boost),
    .freeze (freeze),
    .valid  (valid)
  );

  always #(Period / 2) clk = ~clk;

  // Count an output that is X or Z
  task automatic sample_output(input string name, input logic value, input string moment);
    samples++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknowns++;
      $display("unknown: %s is %b %s (%.3f us)", name, value, moment, $realtime / 1000.0);
    end
  endtask

  task automatic sample_outputs(input string moment);
    sample_output("boost", boost, moment);
    sample_output("freeze", freeze, moment);
    sample_output("valid", valid, moment);
  endtask

  // Sample 1 ns after each clock edge
  task automatic sample_cycles(input int count, input string moment);
    repeat (2 * count) begin
      @(clk);
      #1.0;
      sample_outputs(moment);
    end
  endtask

  // Drive reset from X at time 0, after every process has started, so that
  // it asserts with an edge as the flops' event controls expect.
  initial begin
    #0 rst_n = 1'b0;
    #1.0;
    $display("reset test: reset asserted");
    sample_outputs("after reset asserts");
    sample_cycles(ResetCycles, "in reset");

    // Release between clock edges
    @(negedge clk);
    #(Period / 4);
    rst_n = 1'b1;
    $display("reset test: reset released after %0d cycles", ResetCycles);
    sample_cycles(AfterCycles, "after release");

    $display("summary: reset_unknowns = %0d, samples = %0d", unknowns, samples);
    $finish;
  end

endmodule
