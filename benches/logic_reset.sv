`timescale 1ps / 1fs
module logic_reset;
  logic ref_clk = 1'b0, div4 = 1'b0, rst_n = 1'b1, phase_ok = 1'b0;
  logic bus_write = 1'b0;
  logic [1:0] bus_addr = 2'd0;
  logic [7:0] bus_wdata = 8'd0;
  wire [7:0] bus_rdata;
  wire [4:0] band;
  wire ratio16, inj_en, bias_en, hold_low, hold_mid, hold_high, lock;

  control dut (
      .ref_clk(ref_clk), .div4(div4), .rst_n(rst_n), .phase_ok(phase_ok),
      .bus_addr(bus_addr), .bus_write(bus_write), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
      .band(band), .ratio16(ratio16), .inj_en(inj_en), .bias_en(bias_en),
      .hold_low(hold_low), .hold_mid(hold_mid), .hold_high(hold_high), .lock(lock));

  wire [19:0] outputs = {bus_rdata, band, ratio16, inj_en, bias_en, hold_low, hold_mid,
                         hold_high, lock};
  logic [19:0] unknown = '0;
  integer count, i;

  task automatic look(input string when);
    for (int address = 0; address < 4; address++) begin
      bus_addr = address[1:0];
      #10;
      for (int bit_index = 0; bit_index < 20; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          if (!unknown[bit_index]) $display("unknown output bit %0d %s", bit_index, when);
          unknown[bit_index] = 1'b1;
        end
    end
    bus_addr = 2'd0;
  endtask

  task automatic reference(input integer cycles);
    repeat (cycles) begin
      #2000 ref_clk = 1'b1;
      #2000 ref_clk = 1'b0;
    end
  endtask

  // both clocks stopped, then the reference alone, then both
  initial begin
    #1000 rst_n = 1'b0;
    #1000 look("in reset with no clock");
    reference(4);
    look("in reset with the reference running");
    rst_n = 1'b1;
    reference(8);
    look("after release with div4 stopped");
    fork
      reference(40);
      repeat (160) #500 div4 = ~div4;
    join
    look("after release with both clocks");
    count = 0;
    for (i = 0; i < 20; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end
endmodule
