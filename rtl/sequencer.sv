// =============================================================================
// sequencer.sv  Forbit access sequencer on sg13g2 cells
// =============================================================================

module sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        wl_en,
    output logic        pre_n,
    output logic        we_en,
    output logic        read_window
);

    // Precharge starts this many delay cells after wl_en falls, enough for
    // the near end of the word line to fall first. A longer gap buys nothing
    // (the far-end cell has flipped before its word line falls) and eats the
    // precharge window at ss, 125 C, where the cells are 2.4 times slower.
    localparam int GAP_CELLS = 2;

    logic gclk;
    logic write_gclk;
    logic register_clock;
    logic en_q;
    logic we_q;
    logic read_q;
    logic rst_delayed_n;
    logic rst_late_n;
    logic wl_phase_early;
    logic wl_phase_late;
    logic wl_phase;
    logic write_window;
    logic bitline_window;
    logic [GAP_CELLS:0] gap;

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------
    // RST_N takes wl_en, we_en and read_window down at once. The registers, en_q
    // among them, clear on a delayed copy after the word line has fallen, so
    // the address and data never move under an open word line and precharge
    // does not start early. Release goes straight through. A reset pulse
    // must be longer than the delay (2 ns covers every corner).

    logic rst_chain;

    sg13g2_dlygate4sd3_1 u_rst_delay0 (.X(rst_chain),     .A(RST_N));
    sg13g2_dlygate4sd3_1 u_rst_delay1 (.X(rst_delayed_n), .A(rst_chain));
    sg13g2_or2_1         u_rst_late   (.X(rst_late_n),    .A(RST_N), .B(rst_delayed_n));

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // GATE takes EN itself, not en_q, so the edge at which EN first rises
    // already clocks the access in.

    sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(CLK), .GATE(EN));

    // The data registers take D on writes only, behind a second gate.
    // Loaded on a read, d and d_n at the write drivers moved after
    // precharge had let go of the bitlines and pushed them by up to 63 mV
    // in the direction of D. One gate leaks less than sixteen multiplexers
    // and stops their clock on reads. It hangs off gclk, not CLK, so it
    // sees no clock in standby.
    sg13g2_lgcp_1 u_write_gate (.GCLK(write_gclk), .CLK(gclk), .GATE(WE));

    // The gate cell is weak, so the 16 data registers get a buffer.
    sg13g2_buf_4 u_register_clock (.X(register_clock), .A(write_gclk));

    // -------------------------------------------------------------------------
    // Input registers
    // -------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge rst_late_n)
        if (!rst_late_n)
            en_q <= 1'b0;
        else
            en_q <= EN;

    // The address and WE registers take the gate output directly, so the
    // decoder settles 0.2 ns or more before wl_en at ff.
    always_ff @(posedge gclk or negedge rst_late_n)
        if (!rst_late_n) begin
            a_q  <= '0;
            we_q <= 1'b0;
        end else begin
            a_q  <= A;
            we_q <= WE;
        end

    always_ff @(posedge register_clock or negedge rst_late_n)
        if (!rst_late_n)
            d_q <= '0;
        else
            d_q <= D;

    // -------------------------------------------------------------------------
    // Word-line phase
    // -------------------------------------------------------------------------
    // Both edges of the gated clock pass the same cells, so wl_en is high for
    // exactly the high phase of CLK. The delay covers clock-to-q and the
    // predecoder with 0.2 ns to spare. With two cells the flow's address
    // check missed by 0.035 ns at the fast corner under its 5% derate, so a
    // third cell was added. An sd3 cell there gave more margin, but its slow
    // edge stalled the march at tt (timestep too small).

    sg13g2_dlygate4sd3_1 u_wl_delay0 (.X(wl_phase_early), .A(gclk));
    sg13g2_dlygate4sd1_1 u_wl_delay1 (.X(wl_phase_late),  .A(wl_phase_early));
    sg13g2_dlygate4sd1_1 u_wl_delay2 (.X(wl_phase),       .A(wl_phase_late));

    // -------------------------------------------------------------------------
    // Precharge gap
    // -------------------------------------------------------------------------

    assign gap[0] = wl_phase;

    for (genvar stage = 0; stage < GAP_CELLS; stage++) begin : g_gap
        sg13g2_dlygate4sd3_1 u_delay (.X(gap[stage + 1]), .A(gap[stage]));
    end

    // -------------------------------------------------------------------------
    // Array controls
    // -------------------------------------------------------------------------

    // word line
    sg13g2_and3_1 u_wl_en (.X(wl_en), .A(wl_phase), .B(en_q), .C(RST_N));

    // write drivers, held until precharge starts
    sg13g2_or2_1  u_write_window (.X(write_window), .A(wl_phase), .B(gap[GAP_CELLS]));
    sg13g2_and4_1 u_we_en (.X(we_en), .A(write_window), .B(we_q), .C(en_q), .D(RST_N));

    // read window, reads only, ends with the word line. It opens the sense
    // enable gate beside the replica detector ahead of the word line, so
    // the replica alone decides when the sense amplifiers fire.
    sg13g2_nor2b_1 u_read        (.Y(read_q), .A(we_q), .B_N(en_q));
    sg13g2_and3_2  u_read_window (.X(read_window), .A(wl_phase), .B(read_q), .C(RST_N));

    // precharge, off from the clock edge until the gap has run out
    sg13g2_or2_1  u_bitline_window (.X(bitline_window), .A(gclk), .B(gap[GAP_CELLS]));
    sg13g2_and2_1 u_pre_n (.X(pre_n), .A(bitline_window), .B(en_q));

endmodule
