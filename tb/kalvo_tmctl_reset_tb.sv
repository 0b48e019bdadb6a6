// kalvo_tmctl_reset_tb: reset test of the test-mode controller kalvo_tmctl in Icarus.
//
// Four controllers, each from time 0 with its own inputs before and during reset:
//   held     TCK, TDI low and TRIM known, RST_N driven low from time 0;
//   unknown  TCK, TDI, RST_N and TRIM all x until 100 ns, then TCK, TDI low, TRIM known and
//            RST_N low;
//   clocked  RST_N high and TDI x while TCK clocks 20 periods (TRIM known), then RST_N low;
//   rst_x    RST_N x while TCK clocks 20 periods with TDI high (TRIM known), then RST_N low,
//            with TCK high when it falls.
// RST_N is released while TCK is low. Then each controller gets nine TCK periods with TDI low
// (a wrong key: blocks) and TRIM changed once. Every output bit (SEL[3:0], SEL[3] the VREF_BUF
// route, and CODE[3:0]) that is x or z is counted in reset, after the release, after the nine
// periods and after the TRIM change: 4 controllers x 4 looks x 8 bits. The count is 0 on a
// controller that resets every output.
// (RST_N as a net tied low, with no edge at all, is not a case: Icarus then sees no negedge and
// runs no reset branch until a TCK edge; the product drives RST_N, as here.)
//
// Last line: "logic_reset summary: looks L bits B unknown U".

`timescale 1ns/1ps

module kalvo_tmctl_reset_tb;

    localparam int N = 4;
    localparam realtime T = 100.0;              // TCK period, ns
    localparam logic [3:0] TRIM_KNOWN = 4'b0110;

    string names [N] = '{"held", "unknown", "clocked", "rst_x"};

    logic       tck   [N];
    logic       tdi   [N];
    logic       rst_n [N];
    logic [3:0] trim  [N];
    wire  [3:0] sel   [N];
    wire  [3:0] code  [N];

    kalvo_tmctl dut0 (.TCK(tck[0]), .TDI(tdi[0]), .RST_N(rst_n[0]), .TRIM(trim[0]),
                      .SEL(sel[0]), .CODE(code[0]));
    kalvo_tmctl dut1 (.TCK(tck[1]), .TDI(tdi[1]), .RST_N(rst_n[1]), .TRIM(trim[1]),
                      .SEL(sel[1]), .CODE(code[1]));
    kalvo_tmctl dut2 (.TCK(tck[2]), .TDI(tdi[2]), .RST_N(rst_n[2]), .TRIM(trim[2]),
                      .SEL(sel[2]), .CODE(code[2]));
    kalvo_tmctl dut3 (.TCK(tck[3]), .TDI(tdi[3]), .RST_N(rst_n[3]), .TRIM(trim[3]),
                      .SEL(sel[3]), .CODE(code[3]));

    int looks = 0, bits = 0, unknown = 0;

    // Count the x and z bits of every controller's outputs.
    task automatic look(input string when);
        for (int i = 0; i < N; i++) begin
            logic [7:0] out;
            int u;
            out = {sel[i], code[i]};
            u = 0;
            for (int b = 0; b < 8; b++) if (out[b] !== 1'b0 && out[b] !== 1'b1) u++;
            looks++;
            bits += 8;
            unknown += u;
            if (u != 0)
                $display("UNKNOWN [%s] %s: SEL %b CODE %b at %t", names[i], when, sel[i], code[i], $realtime);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 8);
        // Time 0: held known, RST_N low; unknown all x; clocked and rst_x clock.
        tck[0] = 1'b0; tdi[0] = 1'b0; rst_n[0] = 1'b0; trim[0] = TRIM_KNOWN;
        tck[1] = 1'bx; tdi[1] = 1'bx; rst_n[1] = 1'bx; trim[1] = 4'bxxxx;
        tck[2] = 1'b0; tdi[2] = 1'bx; rst_n[2] = 1'b1; trim[2] = TRIM_KNOWN;
        tck[3] = 1'b0; tdi[3] = 1'b1; rst_n[3] = 1'bx; trim[3] = TRIM_KNOWN;
        for (int p = 0; p < 20; p++) begin
            #(T/2) tck[2] = 1'b1; tck[3] = 1'b1;
            #(T/2) tck[2] = 1'b0; tck[3] = 1'b0;
            if (p == 0) begin
                tck[1] = 1'b0; tdi[1] = 1'b0; trim[1] = TRIM_KNOWN; rst_n[1] = 1'b0;
            end
        end
        // 2000 ns: reset the two clocked ones (rst_x with TCK high).
        rst_n[2] = 1'b0;
        tck[3] = 1'b1;
        #(T/4) rst_n[3] = 1'b0;
        #(T/4) tck[3] = 1'b0;
        tdi[2] = 1'b0; tdi[3] = 1'b0;
        #(T/2) look("in reset");
        // Release while TCK is low.
        for (int i = 0; i < N; i++) rst_n[i] = 1'b1;
        #(T/2) look("after the release");
        // Nine TCK periods with TDI low: a wrong key, so each controller blocks.
        for (int e = 0; e < 9; e++) begin
            #(T/2) for (int i = 0; i < N; i++) tck[i] = 1'b1;
            #(T/2) for (int i = 0; i < N; i++) tck[i] = 1'b0;
        end
        #(T/2) look("after a frame");
        for (int i = 0; i < N; i++) trim[i] = 4'b1001;
        #(T/2) look("after a TRIM change");
        $display("logic_reset summary: looks %0d bits %0d unknown %0d", looks, bits, unknown);
        $finish;
    end

endmodule
