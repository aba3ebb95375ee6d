// SAR control logic

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    output logic       trk,
    output logic       trk_b,
    output logic [7:0] ref_b,
    output logic [8:0] gnd,
    output logic       tp_on,
    output logic       tp_on_b,
    output logic       cmp_clk,
    output logic [7:0] data,
    output logic       done
);
    logic       clk_buf;
    logic       reset_meta, reset_n;
    logic       start_meta, start_sync;
    logic       run;
    logic [4:0] phase;
    logic [7:0] trial, opens, decides;
    logic       idle_or_first, converting, strobe, strobe_n;
    logic [7:0] result;
    logic [4:0] result_tap [8];
    logic       data_clk;
    logic       hold_top, hold_late;
    logic [3:0] hold_tap, trial_tap;
    logic [2:0] sampled_tap;
    logic       trial_on, trial_off;

    // Buffer the clock
    sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(clk), .X(clk_buf));

    // Synchronise reset release and start
    always_ff @(posedge clk_buf or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    always_ff @(posedge clk_buf)
        {start_sync, start_meta} <= {start_meta, start};

    // Step the Johnson counter
    // One bit changes on every edge, so each two-input decode below is
    // glitch-free. Phase 0 and idle are both 00000 and differ by run.
    always_ff @(posedge clk_buf or negedge reset_n)
        if (!reset_n) begin
            phase <= '0;
            run   <= 1'b0;
            done  <= 1'b0;
        end else begin
            phase <= {!phase[0] & (run | phase[4]), phase[4:1]};
            run   <= start_sync | (run & !trial[0]);
            done  <= trial[0];
        end

    // Decode the phases
    assign idle_or_first = !phase[4] & !phase[0];
    assign converting    = phase[4] | phase[0];
    assign strobe        = phase[3] | phase[0];
    assign strobe_n      = !strobe;
    assign trial[7]      = phase[3] & !phase[2];
    assign trial[6]      = phase[2] & !phase[1];
    assign trial[5]      = phase[1] & !phase[0];
    assign trial[4]      = phase[4] & phase[0];
    assign trial[3]      = !phase[4] & phase[3];
    assign trial[2]      = !phase[3] & phase[2];
    assign trial[1]      = !phase[2] & phase[1];
    assign trial[0]      = !phase[1] & phase[0];
    assign opens         = {1'b0, trial[7:1]};
    assign decides       = {trial[7:1], 1'b0};

    // Register each decision and set the next trial
    // Bit 7 is set at R1, well ahead of the MSB trial that starts after F1.
    always_ff @(posedge clk_buf)
        if (idle_or_first) result <= 8'h80;
        else               result <= opens | (decides & {8{!above}}) | (~decides & result);

    // Load the code at R10
    // Bit 0 comes from the comparator latch, which holds until the next strobe.
    sky130_fd_sc_hd__dlclkp_1 data_clock_gate (.CLK(clk_buf), .GATE(trial[0]), .GCLK(data_clk));

    always_ff @(posedge data_clk or negedge reset_n)
        if (!reset_n) data <= '0;
        else          data <= {result[7:1], !above};

    // Open the top plate at F1
    always_ff @(negedge clk_buf or negedge reset_n)
        if (!reset_n) hold_top <= 1'b0;
        else          hold_top <= converting;

    // Delay the closing edges
    sar_ctrl_delay hold_delay (.in(hold_top), .tap(hold_tap));
    assign hold_late = hold_tap[3];

    for (genvar index = 0; index < 8; index++) begin : gen_result_delay
        sar_ctrl_delay #(.STAGES(4)) result_delay (.in(result[index]), .tap(result_tap[index]));
    end

    // Drive the trial switches
    // The trial switches close two delay stages after tp_on_b rises at F1,
    // which starts the MSB trial, and open at R10. The ground gates take one
    // inverter more than the vref gates, so the MSB's vref path never closes
    // after the ground paths at that edge. From R3 on, a dropped bit opens its
    // vref path at once and closes its ground path one delay stage later,
    // while a set bit keeps its ground path two stages more and closes its
    // vref path one stage after that. The dropped plate falls first and
    // settles with the set plate still held, so the top plate never rises from
    // a level near vdd and no plate floats while another moves.
    sar_ctrl_delay #(.STAGES(2)) sampled_delay (.in(tp_on_b), .tap(sampled_tap));
    sky130_fd_sc_hd__and2_2 trial_on_gate (.A(converting), .B(sampled_tap[2]), .X(trial_on));
    sky130_fd_sc_hd__inv_2 trial_off_gate (.A(trial_on), .Y(trial_off));
    sky130_fd_sc_hd__inv_1 gnd_terminal_driver (.A(trial_off), .Y(gnd[8]));

    sky130_fd_sc_hd__nand3_4 ref_msb_driver (
        .A(trial_on), .B(result[7]), .C(result_tap[7][4]), .Y(ref_b[7])
    );
    sky130_fd_sc_hd__nand3_2 ref_6_driver (
        .A(trial_on), .B(result[6]), .C(result_tap[6][4]), .Y(ref_b[6])
    );
    sky130_fd_sc_hd__a21oi_2 gnd_msb_driver (
        .A1(result_tap[7][1]), .A2(result_tap[7][3]), .B1(trial_off), .Y(gnd[7])
    );

    for (genvar index = 0; index < 7; index++) begin : gen_bit_driver
        if (index < 6) begin : gen_ref
            sky130_fd_sc_hd__nand3_1 ref_driver (
                .A(trial_on), .B(result[index]), .C(result_tap[index][4]), .Y(ref_b[index])
            );
        end
        sky130_fd_sc_hd__a21oi_1 gnd_driver (
            .A1(result_tap[index][1]), .A2(result_tap[index][3]), .B1(trial_off), .Y(gnd[index])
        );
    end

    // Drive the input and top-plate switches
    // At F1 the reset NMOS opens, the reset PMOS three delay stages later, and
    // the input switches one stage after tp_on_b has risen, one stage before
    // the trial switches close. No plate floats for longer than that, so an
    // input step after F1 cannot carry the array with it past a rail. When
    // tracking restarts, the trial switches open, the reset NMOS closes one
    // delay stage later and the input switches two stages after that, so the
    // plates only move once the top plate and the hold node are held. An
    // asynchronous reset takes the same path.
    sar_ctrl_delay trial_delay (.in(trial_on), .tap(trial_tap));
    sky130_fd_sc_hd__a21oi_2 tp_on_driver (.A1(converting), .A2(hold_top), .B1(trial_tap[1]), .Y(tp_on));
    sky130_fd_sc_hd__and2_1 tp_on_b_driver (.A(converting), .B(hold_late), .X(tp_on_b));
    sky130_fd_sc_hd__nor2_2 trk_driver (.A(sampled_tap[1]), .B(trial_tap[3]), .Y(trk));
    sky130_fd_sc_hd__or2_2 trk_b_driver (.A(sampled_tap[1]), .B(trial_tap[3]), .X(trk_b));

    // Strobe the comparator while clk is low
    sky130_fd_sc_hd__nor2_2 cmp_clk_driver (.A(clk_buf), .B(strobe_n), .Y(cmp_clk));
endmodule

module sar_ctrl_delay #(
    parameter int STAGES = 3
) (
    input  logic              in,
    output logic [STAGES:0] tap
);
    assign tap[0] = in;
    for (genvar stage = 0; stage < STAGES; stage++) begin : gen_stage
        sky130_fd_sc_hd__dlygate4sd3_1 delay_cell (.A(tap[stage]), .X(tap[stage + 1]));
    end
endmodule
