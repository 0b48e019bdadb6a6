// kalvo_tmctl: test-mode controller of the Kalvo bandgap reference (VCCD, 1.8 V logic).
//
// Serial protocol
//   TCK is the only clock (driven by the tester); every register changes on TCK rising, except
//   for the asynchronous reset RST_N (active low). RST_N must be released while TCK is low.
//
//   A frame is exactly NINE TCK rising edges. On edges 1..8 TDI is shifted in, MSB first; edge 9
//   completes the frame and TDI is not sampled on it. The tester always sends 9 clocks a frame.
//   The first TCK rising edge after reset is edge 1 of the first frame.
//
//   After reset the controller is LOCKED. The first frame is compared with KEY (8'hB2) as a
//   whole on its 9th edge: a match unlocks (OPEN), any other value BLOCKS until the next reset.
//   Blocked, every frame is ignored and the outputs keep the values they had: SEL = 0, and
//   CODE = TRIM after a reset, or the override kept by an exit (only reset or 8'h30 clears it).
//   A partial match does nothing.
//
//   OPEN, each frame is a command, acted on at its 9th edge unless said otherwise:
//     8'h10..8'h13  route none / VREF / VBE1 / VBE2. Break-before-make: on the 8th edge all SEL
//                   go to 0; on the 9th edge the new route's SEL goes to 1, so for one TCK
//                   period no switch is closed.
//     8'h14         route VREF_BUF, the buffered output, break-before-make as the others.
//     8'h20..8'h2F  load the trim override with the low nibble: CODE = override from the 9th
//                   edge on.
//     8'h30         drop the override: CODE = TRIM again.
//     8'h3A         exit. From the VREF route, the VREF_BUF route or none: opens the mux
//                   (SEL = 0) and returns to LOCKED (the next frame is compared with KEY again;
//                   a mismatch blocks until reset). The override stays across exit, so
//                   leaving never steps VREF; only a reset or 8'h30 clears it. From a VBE1 or
//                   VBE2 route the exit is answered by routing VREF, break-before-make as a
//                   route command (all SEL 0 on the 8th edge, SEL[0] on the 9th), and the
//                   controller stays OPEN: VREF recovers from the pin's load while the die
//                   stays in test mode, and a second exit leaves (design review, L6).
//     others        ignored.
//
// Outputs
//   SEL[3:0]  one-hot mux select: SEL[0] routes VREF, SEL[1] VBE1, SEL[2] VBE2, SEL[3] VREF_BUF;
//             0 routes none.
//   CODE[3:0] trim code applied to the core (two's complement): the override when one is
//             loaded, else TRIM (fuse code), passed through combinationally.
//
// Reset state: LOCKED, SEL = 0, override cleared, CODE = TRIM.
// The same codes are defined for the Python side (stimulus writer, reference) in kalvo.serial.

`timescale 1ns/1ps

module kalvo_tmctl (
    input  logic       TCK,    // serial clock from the tester
    input  logic       TDI,    // serial data, MSB first, sampled on TCK rising
    input  logic       RST_N,  // asynchronous reset, active low
    input  logic [3:0] TRIM,   // fuse code, two's complement
    output logic [3:0] SEL,    // one-hot mux select: [0] VREF, [1] VBE1, [2] VBE2, [3] VREF_BUF
    output logic [3:0] CODE    // trim code to the core
);

    localparam logic [7:0] KEY            = 8'hB2;
    localparam logic [7:0] CMD_ROUTE_NONE = 8'h10;  // 8'h10..8'h13: route none, VREF, VBE1, VBE2
    localparam logic [7:0] CMD_ROUTE_BUF  = 8'h14;  // route VREF_BUF
    localparam logic [3:0] CMD_OVERRIDE   = 4'h2;   // high nibble; low nibble is the code
    localparam logic [7:0] CMD_DROP       = 8'h30;
    localparam logic [7:0] CMD_EXIT       = 8'h3A;

    localparam logic [3:0] LAST_EDGE      = 4'd8;   // edge counter value on a frame's 9th edge

    typedef enum logic [1:0] {
        LOCKED  = 2'd0,
        OPEN    = 2'd1,
        BLOCKED = 2'd2
    } state_t;

    state_t     state;
    logic [3:0] edge_cnt;   // edges of the current frame already seen: 0..8
    logic [7:0] shift;      // bits shifted in so far, MSB first
    logic       ovr_en;     // trim override loaded
    logic [3:0] ovr_code;   // trim override value
    logic       vbe_exit;   // set on the 8th edge of an exit frame sent on a VBE route

    // The frame as it stands once this edge's TDI is in: complete on the 8th edge (edge_cnt = 7).
    logic [7:0] frame_now;
    assign frame_now = {shift[6:0], TDI};

    logic is_route_now;     // on the 8th edge: the frame is a route command, or an exit that
                            // a VBE route turns into routing VREF
    assign is_route_now = (frame_now[7:2] == CMD_ROUTE_NONE[7:2]) || (frame_now == CMD_ROUTE_BUF)
                        || (frame_now == CMD_EXIT && SEL[2:1] != 2'b00);

    function automatic logic [3:0] route_sel(input logic [1:0] r);
        case (r)
            2'd1:    route_sel = 4'b0001;  // VREF
            2'd2:    route_sel = 4'b0010;  // VBE1
            2'd3:    route_sel = 4'b0100;  // VBE2
            default: route_sel = 4'b0000;  // none
        endcase
    endfunction

    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N) begin
            state    <= LOCKED;
            edge_cnt <= 4'd0;
            shift    <= 8'h00;
            ovr_en   <= 1'b0;
            ovr_code <= 4'h0;
            vbe_exit <= 1'b0;
            SEL      <= 4'b0000;
        end else if (edge_cnt != LAST_EDGE) begin
            // Edges 1..8: shift TDI in, MSB first.
            shift    <= frame_now;
            edge_cnt <= edge_cnt + 4'd1;
            // 8th edge of a route command: open every switch first (break-before-make).
            if (edge_cnt == LAST_EDGE - 4'd1 && state == OPEN && is_route_now)
                SEL <= 4'b0000;
            vbe_exit <= (edge_cnt == LAST_EDGE - 4'd1 && state == OPEN
                         && frame_now == CMD_EXIT && SEL[2:1] != 2'b00);
        end else begin
            // 9th edge: the frame is complete in shift; TDI is not sampled.
            edge_cnt <= 4'd0;
            vbe_exit <= 1'b0;
            case (state)
                LOCKED: begin
                    if (shift == KEY) state <= OPEN;
                    else              state <= BLOCKED;
                end
                OPEN: begin
                    if (shift[7:2] == CMD_ROUTE_NONE[7:2]) begin
                        SEL <= route_sel(shift[1:0]);
                    end else if (shift == CMD_ROUTE_BUF) begin
                        SEL <= 4'b1000;
                    end else if (shift[7:4] == CMD_OVERRIDE) begin
                        ovr_en   <= 1'b1;
                        ovr_code <= shift[3:0];
                    end else if (shift == CMD_DROP) begin
                        ovr_en   <= 1'b0;
                        ovr_code <= 4'h0;
                    end else if (shift == CMD_EXIT) begin
                        // Leave only from VREF, VREF_BUF or no route; the override stays.
                        // From a VBE route (its SEL already opened on the 8th edge) route VREF
                        // and stay.
                        if (!vbe_exit) begin
                            SEL   <= 4'b0000;
                            state <= LOCKED;
                        end else begin
                            SEL   <= route_sel(2'd1);
                        end
                    end
                end
                default: state <= BLOCKED;  // BLOCKED (and the unused code) stay blocked
            endcase
        end
    end

    always_comb begin
        CODE = ovr_en ? ovr_code : TRIM;
    end

endmodule
