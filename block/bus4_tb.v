// =============================================================================
// block/bus4_tb.v    Icarus testbench of the bus block
// =============================================================================

// Compile with -DDISPLAY_HOLD: without it the kit's sg13g2_sighold model
// holds nothing, and the bus floats whenever no driver is on.

`timescale 1ns/1ps

module bus4_tb;
  reg  [3:0] d0, d1, d2_n, d3_n, en;
  reg  [1:0] sel;
  wire       y;
  wire [3:0] bus = {dut.bus3, dut.bus2, dut.bus1, dut.bus0};

  bus4 dut (.d0(d0), .d1(d1), .d2_n(d2_n), .d3_n(d3_n), .en(en), .sel(sel), .y(y));

  integer vectors = 0;
  integer mismatches = 0;
  integer k, v, s;

  // Driver k puts value on the bus; every other driver would put its
  // complement there, so a wrong enable shows.
  task put(input integer k, input [3:0] value);
    begin
      d0   = (k == 0) ? value : ~value;
      d1   = (k == 1) ? value : ~value;
      d2_n = (k == 2) ? ~value : value;
      d3_n = (k == 3) ? ~value : value;
    end
  endtask

  // bus and readout at every select
  task check(input [3:0] value, input driven, input [8*8-1:0] phase);
    begin
      if (driven && ^bus === 1'bx) begin
        $display("bus4_tb: %0s: bus %b has x or z while en = %b", phase, bus, en);
        $fatal(1, "bus4_tb: x or z on the bus while a driver is on");
      end
      vectors = vectors + 1;
      if (bus !== value) begin
        mismatches = mismatches + 1;
        $display("bus4_tb: %0s: en = %b, bus %b, expected %b", phase, en, bus, value);
      end
      for (s = 0; s < 4; s = s + 1) begin
        sel = s;
        #1;
        if (driven && (y === 1'bx || y === 1'bz)) begin
          $display("bus4_tb: %0s: y = %b at sel = %0d while en = %b", phase, y, s, en);
          $fatal(1, "bus4_tb: x or z at the readout while a driver is on");
        end
        vectors = vectors + 1;
        if (y !== value[s]) begin
          mismatches = mismatches + 1;
          $display("bus4_tb: %0s: en = %b, sel = %0d, y = %b, expected %b",
                   phase, en, s, y, value[s]);
        end
      end
    end
  endtask

  initial begin
    sel = 0;
    en = 4'b0000;
    put(0, 4'b0000);
    #1;
    for (k = 0; k < 4; k = k + 1) begin
      for (v = 0; v < 16; v = v + 1) begin
        // drive: driver k alone
        put(k, v);
        en = 4'b0001 << k;
        #1;
        check(v, 1, "drive");
        // hold: no driver, every data input turned to the complement
        en = 4'b0000;
        #1;
        put(k, ~v);
        #1;
        check(v, 0, "hold");
      end
    end
    $display("bus4_tb: %0d vectors, %0d mismatches", vectors, mismatches);
    if (mismatches != 0)
      $fatal(1, "bus4_tb: %0d mismatches", mismatches);
    $finish;
  end
endmodule
