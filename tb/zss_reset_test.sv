// Reset test of the byte: every output must be known after reset
`timescale 1ps/1ps

module zss_reset_test;

  int unknown;

  zss_tb tb ();

  always #250 tb.rclk = ~tb.rclk;

  // Count the unknown bits of one output and name it
  task automatic count(input string name, input logic [127:0] value, input int width);
    int bits;
    bits = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) bits++;
    if (bits != 0) $display("unknown %0d bits of %s at %0t ps", bits, name, $time);
    unknown += bits;
  endtask

  task automatic check_outputs;
    count("prdata", 128'(tb.prdata), 32);
    count("pready", 128'(tb.pready), 1);
    count("pslverr", 128'(tb.pslverr), 1);
    count("rd_data", tb.rd_data, 128);
    count("rd_valid", 128'(tb.rd_valid), 1);
    count("mem_rd", 128'(tb.mem_rd), 1);
    count("mem_train_rd", 128'(tb.mem_train_rd), 1);
    count("wr_nibble", 128'(tb.wr_nibble), 36);
    count("drv_up", 128'(tb.drv_up), 7);
    count("drv_down", 128'(tb.drv_down), 7);
    count("wdqs_run", 128'(tb.wdqs_run), 1);
    count("zq_en", 128'(tb.zq_en), 1);
    count("zq_cal", 128'(tb.zq_cal), 1);
    count("zq_sel", 128'(tb.zq_sel), 1);
    count("zq_up", 128'(tb.zq_up), 7);
    count("zq_down", 128'(tb.zq_down), 7);
    count("zq_trim", 128'(tb.zq_trim), 7);
    count("duty_code", 128'(tb.duty_code), 5);
    count("dcdet_en", 128'(tb.dcdet_en), 1);
    count("dcdet_swap", 128'(tb.dcdet_swap), 1);
    count("dcdet_cal", 128'(tb.dcdet_cal), 1);
    count("dcdet_trim", 128'(tb.dcdet_trim), 7);
    count("drv_oe", 128'(tb.drv_oe), 1);
    count("dly_code", 128'(tb.dly_code), 72);
    count("trim_rise", 128'(tb.trim_rise), 63);
    count("trim_fall", 128'(tb.trim_fall), 63);
    count("vref_code", 128'(tb.vref_code), 54);
    count("cal", 128'(tb.cal), 1);
    count("div_rst", 128'(tb.div_rst), 1);
  endtask

  // Assert reset before the first clock edge, as at power-up, so that only the reset can make an output
  // known; check while it is held, release it and check on
  initial begin
    unknown = 0;
    #1;
    tb.rst_n = 1'b0;
    #7100;
    check_outputs();
    #3000;
    tb.rst_n = 1'b1;
    repeat (20) begin
      @(negedge tb.wclk);
      check_outputs();
    end
    $display("reset_unknown_outputs = %0d", unknown);
    $display("reset test done");
    $finish;
  end

endmodule
