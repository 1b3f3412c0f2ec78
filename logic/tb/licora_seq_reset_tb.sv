// =============================================================================
// licora_seq_reset_tb.sv    Sequencer outputs under reset in Icarus
// =============================================================================

`timescale 1ns / 1ps

module licora_seq_reset_tb;

  logic       clk   = 1'bx;
  logic       rst_n = 1'bx;
  logic       en    = 1'bx;
  logic       pg    = 1'bx;
  logic [5:0] outputs;

  licora_seq_pins dut (
    .pins_in  ({pg, en, rst_n, clk}),
    .pins_out (outputs)
  );

  int unknown_outputs = 0;
  int checks          = 0;

  // Every output bit that is neither 0 nor 1 counts
  task automatic count_unknown(input string state);
    int count;
    count = 0;
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    unknown_outputs += count;
    checks++;
    if (count != 0)
      $display("  %0d unknown outputs (%b) with %s", count, outputs, state);
  endtask

  // ---------------------------------------------------------------------------
  // Inputs in turn with rst_n low
  // ---------------------------------------------------------------------------

  logic values [3] = '{1'b0, 1'b1, 1'bx};

  initial begin
    #10;
    rst_n = 1'b0;
    #1;
    count_unknown("rst_n falling from x, every other input x");

    // clk held at 0, 1 and x, then running, against every en and pg
    foreach (values[c]) begin
      foreach (values[e]) begin
        foreach (values[p]) begin
          clk = values[c];
          en  = values[e];
          pg  = values[p];
          #10;
          count_unknown($sformatf("clk %b, en %b, pg %b", clk, en, pg));
        end
      end
    end

    foreach (values[e]) begin
      foreach (values[p]) begin
        en = values[e];
        pg = values[p];
        repeat (4) begin
          clk = 1'b0;
          #50;
          clk = 1'b1;
          #50;
        end
        count_unknown($sformatf("clk running, en %b, pg %b", en, pg));
      end
    end

    // released with en and pg low and the clock running
    en = 1'b0;
    pg = 1'b0;
    clk = 1'b0;
    #20;
    rst_n = 1'b1;
    repeat (8) begin
      #30;
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #20;
      count_unknown("after release, en and pg low, clk running");
    end

    $display("reset checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
