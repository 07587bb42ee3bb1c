// Made-up routed netlist for the controller netlist tests: every port of the controller, three cells.
module sapcam_ctrl (clk, rst_n, search, write, train_off, test_ref, bist_start, key, kmask, addr, wdata, wmask,
    match, ready, sclk, wclk, tstrobe, chg, park, dis, pha, phb, test_en, bist_done, bist_pass, key_l, kmask_l,
    addr_l, wdata_l, wmask_l);
 input clk;
 input rst_n;
 input search;
 input write;
 input train_off;
 input test_ref;
 input bist_start;
 input [15:0] key;
 input [15:0] kmask;
 input [3:0] addr;
 input [15:0] wdata;
 input [15:0] wmask;
 input [15:0] match;
 output ready;
 output sclk;
 output wclk;
 output tstrobe;
 output chg;
 output park;
 output dis;
 output pha;
 output phb;
 output test_en;
 output bist_done;
 output bist_pass;
 output [15:0] key_l;
 output [15:0] kmask_l;
 output [3:0] addr_l;
 output [15:0] wdata_l;
 output [15:0] wmask_l;

 wire clknet_0_clk;
 wire \bist.step[1] ;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 \bist.step[1]$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(key[3]),
    .RESET_B(rst_n),
    .Q(\bist.step[1] ));
 sky130_fd_sc_hd__inv_1 _001_ (.A(\bist.step[1] ),
    .Y(ready));
 assign sclk = ready;
endmodule
