// kalvo_tmctl_model: frame-level reference model of the test-mode controller kalvo_tmctl.
//
// Written from the documented protocol (the controller's header; architecture, kalvo_tmctl;
// design review, F12 and L6), not from the RTL's code: it knows no edge counter and no shift
// register, only the controller's mode, its route and its trim override. The bench frames the
// TCK stream (nine rising edges a frame from reset, TDI on edges 1..8, MSB first) and calls
//   reset()              on RST_N low: LOCKED, no route, override cleared;
//   sel_in_gap(frame)    for SEL from the frame's 8th edge to its 9th (the break-before-make TCK);
//   apply(frame)         on the frame's 9th edge;
//   sel(), code(trim)    for the outputs between frames (CODE also follows TRIM at any time).
// Protocol facts used:
//   - After reset the first frame is the key 8'hB2, compared as a whole: a match opens, anything
//     else blocks until reset. Blocked (and locked), frames change nothing.
//   - Open: 8'h10..8'h13 route none / VREF / VBE1 / VBE2; 8'h14 routes VREF_BUF, the buffered
//     output; 8'h2X loads the override X; 8'h30 drops it; 8'h3A exits; every other frame (the
//     key included) is ignored.
//   - A route command opens every switch for the TCK between its 8th and 9th edges, then closes
//     the new route's switch on the 9th edge.
//   - Exit from the VREF route, the VREF_BUF route or none: no route, LOCKED; the override stays
//     (F12).
//     Exit from VBE1 or VBE2: answered as a route to VREF (switches open for the same TCK), the
//     controller stays open (L6).
//   - CODE is the override while one is loaded, else TRIM; only reset and 8'h30 clear it.

`timescale 1ns/1ps

module kalvo_tmctl_model;

    localparam logic [7:0] KEY = 8'hB2;

    typedef enum int { M_LOCKED, M_OPEN, M_BLOCKED } mode_t;
    typedef enum int { R_NONE, R_VREF, R_VBE1, R_VBE2, R_VBUF } route_t;

    mode_t      mode;
    route_t     route;
    bit         ovr_loaded;
    logic [3:0] ovr;

    // What the frames applied so far exercised (printed by the bench, not judged).
    int n_locked = 0, n_blocked = 0, n_route = 0, n_override = 0, n_drop = 0, n_exit = 0,
        n_vbe_exit = 0, n_ignored = 0, n_vbuf_route = 0, n_vbuf_exit = 0;

    // Frame classes of the open controller.
    function automatic bit is_route_cmd(input logic [7:0] f);
        return f == 8'h10 || f == 8'h11 || f == 8'h12 || f == 8'h13 || f == 8'h14;
    endfunction

    function automatic bit is_override_cmd(input logic [7:0] f);
        return f >= 8'h20 && f <= 8'h2F;
    endfunction

    function automatic bit on_vbe_route();
        return route == R_VBE1 || route == R_VBE2;
    endfunction

    // One-hot switch of a route: SEL[0] VREF, SEL[1] VBE1, SEL[2] VBE2, SEL[3] VREF_BUF.
    function automatic logic [3:0] sel_of(input route_t r);
        case (r)
            R_VREF:  return 4'b0001;
            R_VBE1:  return 4'b0010;
            R_VBE2:  return 4'b0100;
            R_VBUF:  return 4'b1000;
            default: return 4'b0000;
        endcase
    endfunction

    task automatic reset();
        mode       = M_LOCKED;
        route      = R_NONE;
        ovr_loaded = 0;
        ovr        = 4'h0;
    endtask

    function automatic logic [3:0] sel();
        return sel_of(route);
    endfunction

    function automatic logic [3:0] code(input logic [3:0] trim);
        return ovr_loaded ? ovr : trim;
    endfunction

    // SEL during the TCK between the 8th and 9th edges of frame f (sent in the present state).
    function automatic logic [3:0] sel_in_gap(input logic [7:0] f);
        if (mode == M_OPEN && (is_route_cmd(f) || (f == 8'h3A && on_vbe_route())))
            return 4'b0000;                                 // break before make
        return sel();
    endfunction

    // The frame's 9th edge.
    task automatic apply(input logic [7:0] f);
        case (mode)
            M_LOCKED: begin
                n_locked++;
                if (f == KEY) mode = M_OPEN; else mode = M_BLOCKED;
            end
            M_BLOCKED: n_blocked++;                         // until reset
            M_OPEN: begin
                if (is_route_cmd(f)) begin
                    n_route++;
                    if (f == 8'h14) n_vbuf_route++;
                    case (f)
                        8'h10: route = R_NONE;
                        8'h11: route = R_VREF;
                        8'h12: route = R_VBE1;
                        8'h13: route = R_VBE2;
                        8'h14: route = R_VBUF;
                    endcase
                end else if (is_override_cmd(f)) begin
                    n_override++;
                    ovr_loaded = 1;
                    ovr        = f[3:0];
                end else if (f == 8'h30) begin
                    n_drop++;
                    ovr_loaded = 0;
                end else if (f == 8'h3A) begin
                    if (on_vbe_route()) begin
                        n_vbe_exit++;
                        route = R_VREF;                     // L6: stays open
                    end else begin
                        n_exit++;
                        if (route == R_VBUF) n_vbuf_exit++;
                        route = R_NONE;                     // leaves from VREF, VREF_BUF or
                                                            // none; override kept (F12)
                        mode  = M_LOCKED;
                    end
                end else begin
                    n_ignored++;
                end
            end
        endcase
    endtask

    initial reset();

endmodule
