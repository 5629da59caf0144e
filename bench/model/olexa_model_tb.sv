// ----------------------------------------------------------------------
// olexa_model_tb.sv  channel model with its sequencer on a bit pattern
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module olexa_model_tb;

    // ==================================================================
    // Settings, from the command line
    // ==================================================================

    parameter real VIN_MV            = 49.0;
    parameter real START_NS          = 1230.0;
    parameter real BIT_NS            = 10.0;
    parameter real EDGE_NS           = 0.3;
    parameter real STOP_NS           = 1420.0;
    parameter int  THRESHOLD         = 6;

    parameter real DET_GAIN          = 0.016;
    parameter real DET_TAU_RISE_NS   = 0.5;
    parameter real DET_TAU_FALL_NS   = 0.5;
    parameter real BB_TAU_NS         = 0.3;
    parameter real OFFSET_MV         = 0.0;
    parameter real STEP_MV           = 2.0;
    parameter real THRESHOLD_STEP_MV = 2.0;
    parameter real DELAY_RISE_NS     = 0.8;
    parameter real DELAY_FALL_NS     = 0.8;
    parameter real STEP_NS           = 0.005;

    // The transmitter model, when chosen, drives the carrier from din in
    // place of VIN_MV times the envelope.
    parameter int  TX_MODEL          = 0;
    parameter real TX_VIN_MV         = 55.0;
    parameter real TX_VIN0_MV        = 55.0;
    parameter real TX_TAU_LOOP_NS    = 100.0;
    parameter real TX_BLANK_NS       = 4.0;
    parameter real TX_START_NS       = 0.4;
    parameter real TX_TAU_RISE_NS    = 0.2;
    parameter real TX_KICK           = 0.0;
    parameter real TX_STOP_NS        = 0.5;
    parameter real TX_TAU_FALL_NS    = 0.3;

    localparam real VDD = 1.8;

    // ==================================================================
    // Clock, enable and carrier
    // ==================================================================

    // as the transistor benches: first rising edge at 10 ns, en at 20 ns
    logic clk = 1'b0;
    logic en  = 1'b0;

    always #10 clk = ~clk;
    initial #20 en = 1'b1;

    string bits;
    real   env    = 0.0;
    real   vin_mv = 0.0;

    // one bit of the pattern, zero outside it
    function automatic int bit_at(input int index);
        if (index < 0 || index >= bits.len())
            return 0;
        return bits[index] == "1";
    endfunction

    // Each edge is a linear ramp of EDGE_NS whose 50% point lies on the
    // bit boundary, as bench/prbs7.py writes it for the transistors.
    function automatic real envelope(input real now);
        int   boundary;
        real  offset;
        boundary = $rtoi($floor((now - START_NS) / BIT_NS + 0.5));
        offset   = now - (START_NS + boundary * BIT_NS);
        if (offset > -EDGE_NS / 2 && offset < EDGE_NS / 2)
            return bit_at(boundary - 1)
                   + (bit_at(boundary) - bit_at(boundary - 1)) * (offset / EDGE_NS + 0.5);
        return bit_at($rtoi($floor((now - START_NS) / BIT_NS)));
    endfunction

    // din switches where the envelope crosses its middle
    logic din = 1'b0;
    real  tx_mv;

    always #(STEP_NS) begin
        env    = envelope($realtime);
        din    = env > 0.5;
        vin_mv = TX_MODEL ? tx_mv : VIN_MV * env;
    end

    generate
        if (TX_MODEL) begin : transmitter
            olexa_tx_model #(
                .VIN_MV      (TX_VIN_MV),
                .VIN0_MV     (TX_VIN0_MV),
                .TAU_LOOP_NS (TX_TAU_LOOP_NS),
                .BLANK_NS    (TX_BLANK_NS),
                .START_NS    (TX_START_NS),
                .TAU_RISE_NS (TX_TAU_RISE_NS),
                .KICK        (TX_KICK),
                .STOP_NS     (TX_STOP_NS),
                .TAU_FALL_NS (TX_TAU_FALL_NS),
                .STEP_NS     (STEP_NS)
            ) tx (
                .din    (din),
                .vin_mv (tx_mv)
            );
        end
    endgenerate

    // ==================================================================
    // Sequencer and channel model
    // ==================================================================

    logic       cmp;
    logic       dout;
    logic [5:0] code;
    logic       half;
    logic [3:0] tcode;
    logic       ready;

    olexa_trim trim (
        .clk   (clk),
        .en    (en),
        .cmp   (cmp),
        .thr   (4'(THRESHOLD)),
        .code  (code),
        .half  (half),
        .tcode (tcode),
        .ready (ready)
    );

    olexa_rx_model #(
        .DET_GAIN          (DET_GAIN),
        .DET_TAU_RISE_NS   (DET_TAU_RISE_NS),
        .DET_TAU_FALL_NS   (DET_TAU_FALL_NS),
        .BB_TAU_NS         (BB_TAU_NS),
        .OFFSET_MV         (OFFSET_MV),
        .STEP_MV           (STEP_MV),
        .THRESHOLD_STEP_MV (THRESHOLD_STEP_MV),
        .DELAY_RISE_NS     (DELAY_RISE_NS),
        .DELAY_FALL_NS     (DELAY_FALL_NS),
        .STEP_NS           (STEP_NS)
    ) rx (
        .vin_mv      (vin_mv),
        .dp_shift_mv (0.0),
        .code        (code),
        .half        (half),
        .tcode       (tcode),
        .ready       (ready),
        .cmp         (cmp),
        .dout        (dout)
    );

    // ==================================================================
    // Record
    // ==================================================================

    // A row is written whenever the envelope moves, and two rows at each
    // logic edge, so that a step reads as a step.
    integer file;
    real    written_env = -1.0;
    logic   written_en;
    logic   written_dout;

    task automatic write_row(input logic en_level, input real env_level, input logic dout_level);
        $fwrite(file, "%.6e %d %.6e %.6e %.6e\n", $realtime * 1e-9, en_level, env_level,
                dout_level ? VDD : 0.0, VDD);
    endtask

    initial begin
        if (!$value$plusargs("bits=%s", bits) || bits.len() == 0) begin
            $display("model bench: no bit pattern given (+bits=)");
            $fatal(1);
        end
        file = $fopen("model.dat", "w");
        if (file == 0) begin
            $display("model bench: cannot write model.dat");
            $fatal(1);
        end
        $fwrite(file, "time en env dout vdd\n");
        written_en   = 1'b0;
        written_dout = 1'b0;
        write_row(1'b0, 0.0, 1'b0);
        #(STOP_NS);
        write_row(en, env, dout);
        $fclose(file);
        $display("code = %0d", code);
        $display("ready = %0d", ready);
        $finish;
    end

    always #(STEP_NS)
        if (env != written_env) begin
            write_row(en, env, dout);
            written_env = env;
        end

    always @(en or dout) begin
        write_row(written_en, env, written_dout);
        write_row(en, env, dout);
        written_en   = en;
        written_dout = dout;
    end

endmodule
