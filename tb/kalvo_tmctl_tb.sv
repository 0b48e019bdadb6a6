// kalvo_tmctl_tb: self-checking Icarus bench of the test-mode controller kalvo_tmctl against its
// frame-level reference model (kalvo_tmctl_model).
//
// The bench drives TCK, TDI, RST_N and TRIM as a tester does (TDI changes while TCK is low, RST_N
// released while TCK is low) and frames the TCK stream by the protocol: nine rising edges a frame
// from reset, TDI taken on edges 1..8, MSB first. It asks the model for SEL between the 8th and
// 9th edges and after the 9th, and for CODE from TRIM; after every TCK edge (rising and falling),
// after every TRIM change and in and after every reset it compares SEL and CODE with them (4-state:
// an x or z output is a failure). Two monitors that know no protocol add failures: SEL is at
// most one-hot, and no switch closes until every switch has been open for one TCK period.
//
// Each case starts from a reset. The cases: the key right; wrong in each single bit; short by a
// bit and long by a bit (the first or the last bit left out, one bit more before or after: the
// controller frames by its count of edges, so the frames that follow are read shifted, and the
// model, fed the same framing, says what they must do); the key again after an exit, after a
// block and while open; every route from every route, VREF_BUF (8'h14) among them, and the
// bytes next to the route commands (break before make); route VREF_BUF and the routes to and
// from it; the trim override loaded and dropped with TRIM changed under it; exit from VREF, from
// VREF_BUF and from no route (locks, the override kept, design review F12); exit on VBE1 and VBE2
// (routes VREF, stays open, a second exit leaves, design review L6), also when VREF_BUF was
// routed before the VBE route; reset after each edge of a frame, with TCK low or high, and TCK
// clocked while RST_N is low, on the VBE1 route and on the VREF_BUF route (SEL[3] set); random
// frames from a fixed seed, with random TDI on 9th edges, resets and TRIM changes.
//
// Last line: "logic_bench summary: cases C checks N failures F" (checks counts the comparisons
// with the model; the monitors' failures are in F).

`timescale 1ns/1ps

module kalvo_tmctl_tb;

    localparam realtime T   = 100.0;        // TCK period, ns
    localparam int      SEED = 32'h4B41_4C56;
    localparam int      RANDOM_FRAMES = 400;
    localparam int      MAX_SHOWN = 40;     // failure lines printed

    localparam logic [7:0] KEY = 8'hB2;
    localparam logic [7:0] ROUTE_NONE = 8'h10, ROUTE_VREF = 8'h11, ROUTE_VBE1 = 8'h12,
                           ROUTE_VBE2 = 8'h13, ROUTE_VBUF = 8'h14, DROP = 8'h30, EXIT = 8'h3A;

    logic       TCK   = 1'b0;
    logic       TDI   = 1'b0;
    logic       RST_N = 1'b1;
    logic [3:0] TRIM  = 4'b1010;
    wire  [3:0] SEL;
    wire  [3:0] CODE;

    kalvo_tmctl dut (.TCK(TCK), .TDI(TDI), .RST_N(RST_N), .TRIM(TRIM), .SEL(SEL), .CODE(CODE));
    kalvo_tmctl_model model ();

    // Protocol framing of the TCK stream, and the SEL the model expects now.
    int         edge_in_frame = 0;      // rising edges of the current frame seen, 0..8
    logic [7:0] bits = 8'h00;
    logic [3:0] exp_sel = 4'b0000;

    int    checks = 0, failures = 0, cases = 0, shown = 0;
    int    case_checks = 0, case_failures = 0;
    string case_name = "start";
    bit    started = 0;                 // after the first reset: the monitors judge
    integer seed = SEED;

    // --- comparison with the model ---
    task automatic fail(input string what);
        failures++;
        case_failures++;
        if (shown < MAX_SHOWN) begin
            shown++;
            $display("FAIL [%s] %s at %t", case_name, what, $realtime);
        end
    endtask

    task automatic check(input string where);
        logic [3:0] exp_code;
        exp_code = model.code(TRIM);
        checks++;
        case_checks++;
        if (SEL !== exp_sel || CODE !== exp_code)
            fail($sformatf("%s: SEL %b, model %b; CODE %b, model %b (TRIM %b)",
                           where, SEL, exp_sel, CODE, exp_code, TRIM));
    endtask

    // --- monitors that know no protocol ---
    logic [3:0] prev_sel = 4'bxxxx;
    realtime    t_all_open = 0.0;           // when SEL last became 0000
    always @(SEL) if (started) begin
        if ($isunknown(SEL) || $countones(SEL) > 1)
            fail($sformatf("monitor: SEL %b is not one-hot", SEL));
        else if (SEL != 4'b0000) begin
            if (prev_sel != 4'b0000 && !$isunknown(prev_sel))
                fail($sformatf("monitor: SEL went from %b to %b with no switch-open TCK",
                               prev_sel, SEL));
            else if ($realtime - t_all_open < T - 1.0)
                fail($sformatf("monitor: SEL %b closed %0.1f ns after all opened (< one TCK)",
                               SEL, $realtime - t_all_open));
        end
        if (SEL == 4'b0000) t_all_open = $realtime;
        prev_sel = SEL;
    end

    // --- stimulus ---
    task automatic end_case();
        $display("case %-48s %5d checks %3d failures", case_name, case_checks, case_failures);
    endtask

    task automatic begin_case(input string name);
        if (cases > 0) end_case();
        cases++;
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    // Half a TCK period: TDI set while TCK is low, then the rising edge, framed by the protocol
    // (edges while RST_N is low do not count), and a comparison.
    task automatic rise(input logic tdi);
        TDI = tdi;
        #(T/4) TCK = 1'b1;
        if (RST_N === 1'b1) begin
            edge_in_frame++;
            if (edge_in_frame <= 8) bits = {bits[6:0], tdi};
            if (edge_in_frame == 8) exp_sel = model.sel_in_gap(bits);
            if (edge_in_frame == 9) begin
                model.apply(bits);
                exp_sel = model.sel();
                edge_in_frame = 0;
            end
        end
        #(T/4) check($sformatf("edge %0d rising", edge_in_frame == 0 ? 9 : edge_in_frame));
    endtask

    // The other half: the falling edge and a comparison.
    task automatic fall();
        #(T/4) TCK = 1'b0;
        #(T/4) check($sformatf("edge %0d falling", edge_in_frame == 0 ? 9 : edge_in_frame));
    endtask

    // One TCK period.
    task automatic clock(input logic tdi);
        rise(tdi);
        fall();
    endtask

    // A whole frame: eight bits MSB first, then the 9th edge with TDI = tdi9 (not sampled).
    task automatic send(input logic [7:0] f, input logic tdi9 = 1'b0);
        for (int i = 7; i >= 0; i--) clock(f[i]);
        clock(tdi9);
    endtask

    // A frame of n bits (the low n of b, MSB first), then one more edge with TDI low.
    task automatic send_bits(input int n, input logic [15:0] b);
        for (int i = n - 1; i >= 0; i--) clock(b[i]);
        clock(1'b0);
    endtask

    task automatic set_trim(input logic [3:0] v);
        TRIM = v;
        #1 check("TRIM changed");
    endtask

    // RST_N low now (TCK low or high), held, TCK brought low, released while TCK is low.
    task automatic reset_now();
        RST_N = 1'b0;
        model.reset();
        edge_in_frame = 0;
        exp_sel = model.sel();
        #1 check("in reset");
        #(T/2 - 1);
        if (TCK) TCK = 1'b0;
        #(T/4) check("in reset, TCK low");
        RST_N = 1'b1;
        #(T/4) check("after reset");
        started = 1;
    endtask

    task automatic fresh(input string name, input logic [3:0] trim = 4'b1010);
        begin_case(name);
        TRIM = trim;
        reset_now();
    endtask

    task automatic unlock();
        send(KEY);
    endtask

    // Random frames: while the model is locked mostly the key (else any byte, which blocks);
    // while open mostly commands of the protocol, sometimes the key or any other byte.
    function automatic logic [7:0] random_frame(input bit locked);
        int r;
        r = $unsigned($random(seed)) % 100;
        if (locked) return (r < 80) ? KEY : 8'($random(seed));
        if (r < 35) return 8'h10 + 8'($unsigned($random(seed)) % 5);   // none .. VREF_BUF
        if (r < 55) return 8'h20 + 8'($unsigned($random(seed)) % 16);
        if (r < 63) return DROP;
        if (r < 78) return EXIT;
        if (r < 83) return KEY;
        return 8'($random(seed));
    endfunction

    // --- the cases ---
    initial begin : run
        $timeformat(-9, 0, " ns", 10);
        #10;

        fresh("key right");
        unlock();
        send(ROUTE_VREF);
        send(ROUTE_NONE);

        for (int b = 7; b >= 0; b--) begin
            fresh($sformatf("key wrong in bit %0d", b));
            send(KEY ^ (8'h01 << b));
            send(KEY);                      // blocked: ignored
            send(ROUTE_VREF);
            send(ROUTE_VBUF);
            send(8'h25);
            send(EXIT);
            send(KEY);
        end

        // Short and long keys; the frames after them are read shifted by the controller.
        fresh("key short: last bit left out");
        send_bits(7, 16'(KEY >> 1));
        send(ROUTE_VREF); send(8'h25); send(ROUTE_VBE1); send(EXIT); send(EXIT);
        fresh("key short: first bit left out");
        send_bits(7, 16'(KEY & 8'h7F));
        send(ROUTE_VREF); send(8'h25); send(ROUTE_VBE1); send(EXIT);
        fresh("key long: one bit more after");
        send_bits(9, {7'b0, KEY, 1'b1});
        send(ROUTE_VREF); send(8'h25); send(ROUTE_VBE1); send(EXIT); send(EXIT);
        fresh("key long: one bit more before");
        send_bits(9, {7'b0, 1'b1, KEY});
        send(ROUTE_VREF); send(8'h25); send(ROUTE_VBE1); send(EXIT);

        fresh("key again after an exit");
        unlock(); send(ROUTE_VREF); send(EXIT);
        unlock(); send(ROUTE_VBE2); send(EXIT); send(EXIT);
        unlock(); send(ROUTE_VBE1);
        fresh("key again after a block");
        send(8'h00); unlock(); send(ROUTE_VREF); unlock(); send(ROUTE_VBE1);
        fresh("key after an exit, then a wrong key");
        unlock(); send(8'h2C); send(EXIT); send(8'hB3); unlock(); send(ROUTE_VREF);
        fresh("key while open: ignored");
        unlock(); send(ROUTE_VBE2); unlock(); send(ROUTE_VREF); unlock();

        fresh("every route from every route");
        unlock();
        for (int from = 0; from < 5; from++)        // none, VREF, VBE1, VBE2, VREF_BUF
            for (int to = 0; to < 5; to++) begin
                send(ROUTE_NONE + 8'(from));
                send(ROUTE_NONE + 8'(to));
            end
        // Bytes next to the route commands, on the VREF_BUF route and on VBE2: ignored.
        send(8'h15); send(8'h16); send(8'h17); send(8'h0F); send(8'h1F); send(8'h04); send(8'h94);
        send(ROUTE_VBE2);
        send(8'h15); send(8'h1C); send(8'h34); send(8'h0C);

        fresh("route VREF_BUF", 4'b0100);
        unlock();
        send(ROUTE_VBUF);
        send(ROUTE_VBUF);                           // again: its switch opens for one TCK
        send(8'h2B); set_trim(4'b1110);             // not a route: SEL[3] stays closed
        send(DROP); set_trim(4'b0001);
        send(KEY);                                  // ignored while open
        send(ROUTE_NONE); send(ROUTE_VBUF);
        send(ROUTE_VREF); send(ROUTE_VBUF);
        send(ROUTE_VBE1); send(ROUTE_VBUF);
        send(ROUTE_VBE2); send(ROUTE_VBUF); send(ROUTE_NONE);

        fresh("trim override loaded and dropped", 4'b0000);
        for (int t = 0; t < 16; t++) set_trim(4'(t));
        unlock();
        send(DROP);                                 // nothing to drop
        for (int c = 0; c < 16; c++) begin
            send(8'h20 + 8'(c));
            set_trim(4'(c + 5));                    // TRIM changed while overridden
            set_trim(4'(c * 3));
        end
        send(ROUTE_VBE1); send(8'h27); send(ROUTE_VBE2);
        send(DROP);
        for (int t = 15; t >= 0; t--) set_trim(4'(t));
        send(8'h2F); send(DROP); set_trim(4'b0110);

        fresh("exit from VREF (F12)", 4'b0011);
        unlock(); send(8'h29); send(ROUTE_VREF); send(EXIT);
        set_trim(4'b1100);                          // override kept across the exit
        send(DROP);                                 // not the key: blocks, override kept
        unlock(); send(ROUTE_VREF); set_trim(4'b0001);
        reset_now();                                // only reset (or 8'h30) clears it
        set_trim(4'b0111);
        fresh("exit from VREF_BUF (F12)", 4'b0011);
        unlock(); send(8'h29); send(ROUTE_VBUF); send(EXIT);
        set_trim(4'b1100);                          // override kept across the exit
        send(ROUTE_VBUF);                           // not the key: blocks, override kept
        unlock(); send(ROUTE_VBUF); set_trim(4'b0001);
        reset_now();                                // only reset (or 8'h30) clears it
        set_trim(4'b0111);
        fresh("exit from VREF_BUF, then the key again", 4'b1011);
        unlock(); send(ROUTE_VBUF); send(EXIT);
        send(ROUTE_VBUF);                           // locked: not the key, blocks
        reset_now();
        unlock(); send(ROUTE_VBUF); send(EXIT);
        unlock(); send(8'h2D); send(ROUTE_VBUF); send(EXIT);
        unlock(); send(ROUTE_VBUF); send(DROP); send(EXIT);
        send(EXIT);                                 // locked: not the key, blocks
        unlock(); send(ROUTE_VBUF);                 // ignored
        fresh("exit from no route", 4'b1000);
        unlock(); send(8'h21); send(EXIT); unlock(); send(ROUTE_VBE2); send(DROP);
        send(ROUTE_NONE); send(EXIT); unlock(); send(8'h2E);

        fresh("exit on VBE1 (L6)", 4'b0101);
        unlock(); send(8'h23); send(ROUTE_VBE1); send(EXIT);
        send(8'h2A); send(EXIT); unlock(); send(ROUTE_VBE1);
        fresh("exit on VBE2 (L6)", 4'b1101);
        unlock(); send(ROUTE_VBE2); send(EXIT); send(ROUTE_VBE2); send(EXIT); send(EXIT);
        send(8'hB3); unlock(); send(ROUTE_VREF);
        fresh("exit on VBE1 and VBE2 after VREF_BUF (L6)", 4'b0111);
        unlock(); send(ROUTE_VBUF); send(ROUTE_VBE1); send(EXIT);   // routes VREF, not VREF_BUF
        send(ROUTE_VBUF); send(ROUTE_VBE2); send(8'h26); send(EXIT);
        send(ROUTE_VBUF); send(EXIT);               // leaves from VREF_BUF
        set_trim(4'b0000);
        unlock(); send(ROUTE_VBUF);

        // Reset after k edges of a frame, TCK low; then with TCK high after the (k+1)th edge.
        for (int k = 0; k <= 8; k++) begin
            fresh($sformatf("reset after %0d of 9 edges of a frame", k), 4'b1001);
            unlock(); send(ROUTE_VBE1); send(8'h2C);
            for (int i = 7; i >= 8 - k && i >= 0; i--) clock(ROUTE_VREF[i]);
            reset_now();
            unlock(); send(ROUTE_VREF); send(ROUTE_VBE2);
        end
        for (int k = 0; k <= 8; k++) begin
            fresh($sformatf("reset with TCK high at edge %0d", k + 1), 4'b0110);
            unlock(); send(ROUTE_VBE2); send(8'h21);
            for (int i = 7; i > 7 - k; i--) clock(ROUTE_VBE1[i]);
            rise((k < 8) ? ROUTE_VBE1[7 - k] : 1'b0);  // this edge's TCK high is cut by the reset
            reset_now();
            unlock(); send(ROUTE_VBE1);
        end
        for (int k = 1; k <= 8; k++) begin
            fresh($sformatf("reset after %0d of 8 bits of the key", k), 4'b0010);
            for (int i = 7; i > 7 - k; i--) clock(KEY[i]);
            reset_now();
            unlock(); send(ROUTE_VREF);
        end
        // The same on the VREF_BUF route (SEL[3] set): reset in a route frame with TCK low, in
        // an exit frame with TCK high.
        for (int k = 0; k <= 8; k++) begin
            fresh($sformatf("reset after %0d of 9 edges on VREF_BUF", k), 4'b1001);
            unlock(); send(8'h2C); send(ROUTE_VBUF);
            for (int i = 7; i >= 8 - k && i >= 0; i--) clock(ROUTE_VBE1[i]);
            reset_now();
            unlock(); send(ROUTE_VBUF); send(ROUTE_VREF);
        end
        for (int k = 0; k <= 8; k++) begin
            fresh($sformatf("reset with TCK high at edge %0d on VREF_BUF", k + 1), 4'b0110);
            unlock(); send(ROUTE_VBUF); send(8'h21);
            for (int i = 7; i > 7 - k; i--) clock(EXIT[i]);
            rise((k < 8) ? EXIT[7 - k] : 1'b0);     // this edge's TCK high is cut by the reset
            reset_now();
            unlock(); send(ROUTE_VBUF);
        end
        fresh("TCK clocked while RST_N is low", 4'b1111);
        unlock(); send(ROUTE_VBE2); send(8'h24);
        RST_N = 1'b0; model.reset(); edge_in_frame = 0; exp_sel = model.sel();
        #1 check("in reset");
        for (int i = 0; i < 18; i++) clock(KEY[7 - (i % 8)]);     // ignored
        RST_N = 1'b1;
        #(T/4) check("after reset");
        send(ROUTE_VREF);                           // not the key: blocks
        reset_now(); unlock(); send(ROUTE_VREF);
        fresh("TCK clocked while RST_N is low, on VREF_BUF", 4'b1000);
        unlock(); send(8'h23); send(ROUTE_VBUF);
        RST_N = 1'b0; model.reset(); edge_in_frame = 0; exp_sel = model.sel();
        #1 check("in reset");
        for (int i = 0; i < 18; i++) clock(ROUTE_VBUF[7 - (i % 8)]);  // ignored
        RST_N = 1'b1;
        #(T/4) check("after reset");
        send(ROUTE_VBUF);                           // not the key: blocks
        reset_now(); unlock(); send(ROUTE_VBUF);

        fresh("random frames (fixed seed)");
        for (int n = 0; n < RANDOM_FRAMES; n++) begin
            int r, k;
            r = $unsigned($random(seed)) % 100;
            // A reset now and then (often once blocked), after a random number of edges.
            if (r < 3 || (model.mode == model.M_BLOCKED && r < 30)) begin
                k = $unsigned($random(seed)) % 9;
                for (int i = 0; i < k; i++) clock(1'($random(seed)));
                reset_now();
                continue;
            end
            if (r < 11) set_trim(4'($random(seed)));
            send(random_frame(model.mode == model.M_LOCKED), 1'($random(seed)));
        end

        end_case();
        $display("frames applied: %0d locked (key compared), %0d blocked, open: %0d routes (%0d to VREF_BUF), %0d overrides, %0d drops, %0d exits that leave (%0d from VREF_BUF), %0d exits on a VBE route, %0d ignored",
                 model.n_locked, model.n_blocked, model.n_route, model.n_vbuf_route,
                 model.n_override, model.n_drop, model.n_exit, model.n_vbuf_exit,
                 model.n_vbe_exit, model.n_ignored);
        $display("logic_bench summary: cases %0d checks %0d failures %0d", cases, checks, failures);
        $finish;
    end

    // A bench that hangs fails: no summary line.
    initial begin
        #50ms;
        $display("logic_bench: stopped at 50 ms of simulated time, no summary");
        $fatal(1);
    end

endmodule
