// Testbench top of the byte
`timescale 1ps/1ps

module zss_tb;

  logic          wclk = 1'b0;
  logic          ph180 = 1'b0;
  logic          rst_n = 1'b1;
  logic          psel = 1'b0;
  logic          penable = 1'b0;
  logic          pwrite = 1'b0;
  logic [7:0]    paddr = '0;
  logic [31:0]   pwdata = '0;
  logic [31:0]   prdata;
  logic          pready;
  logic          pslverr;
  logic [127:0]  wr_data = '0;
  logic          wr_valid = 1'b0;
  logic          rd_req = 1'b0;
  logic [127:0]  rd_data;
  logic          rd_valid;
  logic          mem_rd;
  logic          mem_train_rd;
  logic [35:0]   wr_nibble;
  logic [6:0]    drv_up;
  logic [6:0]    drv_down;
  logic          drv_oe;
  logic          wdqs_run;
  logic          zq_en;
  logic          zq_cal;
  logic          zq_sel;
  logic [6:0]    zq_up;
  logic [6:0]    zq_down;
  logic [6:0]    zq_trim;
  logic          zq_cmp = 1'b0;
  logic [4:0]    duty_code;
  logic          dcdet_en;
  logic          dcdet_cal;
  logic          dcdet_swap;
  logic [6:0]    dcdet_trim;
  logic          dcdet_q = 1'b0;
  logic [71:0]   dly_code;
  logic [62:0]   trim_rise;
  logic [62:0]   trim_fall;
  logic [53:0]   vref_code;
  logic          cal;
  logic          div_rst;
  logic [8:0]    rclk = '0;
  logic [35:0]   rd_q = '0;

  // Word clock and ph180 from one source: wclk rises with every fourth ph180 edge, first at 1250 ps
  always #250 ph180 = ~ph180;
  initial begin
    #250;
    forever #1000 wclk = ~wclk;
  end

  zss_byte dut (
    .wclk(wclk), .ph180(ph180), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .wr_data(wr_data), .wr_valid(wr_valid), .rd_req(rd_req), .rd_data(rd_data), .rd_valid(rd_valid),
    .mem_rd(mem_rd), .mem_train_rd(mem_train_rd),
    .wr_nibble(wr_nibble), .drv_up(drv_up), .drv_down(drv_down), .drv_oe(drv_oe), .wdqs_run(wdqs_run),
    .zq_en(zq_en), .zq_cal(zq_cal), .zq_sel(zq_sel), .zq_up(zq_up), .zq_down(zq_down), .zq_trim(zq_trim),
    .zq_cmp(zq_cmp), .duty_code(duty_code), .dcdet_en(dcdet_en), .dcdet_cal(dcdet_cal),
    .dcdet_swap(dcdet_swap), .dcdet_trim(dcdet_trim), .dcdet_q(dcdet_q),
    .dly_code(dly_code), .trim_rise(trim_rise), .trim_fall(trim_fall), .vref_code(vref_code),
    .cal(cal), .div_rst(div_rst), .rclk(rclk), .rd_q(rd_q)
  );

endmodule
