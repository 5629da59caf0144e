// ----------------------------------------------------------------------
// olexa_tx_model.sv  on-off-keyed transmitter as carrier envelope
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module olexa_tx_model #(
    parameter real VIN_MV      = 55.0,  // carrier peak at the receiver gates once the loop has settled
    parameter real VIN0_MV     = 55.0,  // carrier peak in the first burst after arming
    parameter real TAU_LOOP_NS = 100.0, // amplitude loop, over the time it integrates
    parameter real BLANK_NS    = 4.0,   // the loop integrates from this long after a rising edge
    parameter real START_NS    = 0.4,
    parameter real TAU_RISE_NS = 0.2,
    parameter real KICK        = 0.0,   // share of the level that the kick sets at the start
    parameter real STOP_NS     = 0.5,
    parameter real TAU_FALL_NS = 0.3,
    parameter real STEP_NS     = 0.005
) (
    input  logic din,
    output real  vin_mv
);

    // amplitude loop
    // The loop starts from its precharge at the first din edge and moves
    // the carrier toward VIN_MV only while it integrates:
    //   level = VIN_MV + (VIN0_MV - VIN_MV) exp(-t_int / TAU_LOOP_NS)
    realtime rise_at = 0.0;
    real     t_int   = 0.0;
    real     level;

    always @(posedge din)
        rise_at = $realtime;

    // start and stop
    // Each din edge is scheduled on its own, so a bit shorter than the
    // delays still moves the carrier.
    logic on = 1'b0;

    always @(din)
        on <= #((din ? START_NS : STOP_NS) * 1.0ns) din;

    // the kick sets its share of the level within a half cycle
    always @(posedge on)
        if (vin_mv < KICK * level)
            vin_mv = KICK * level;

    // envelope
    real target;
    real tau;

    initial vin_mv = 0.0;

    always #(STEP_NS) begin
        if (din && ($realtime - rise_at >= BLANK_NS))
            t_int = t_int + STEP_NS;
        level  = VIN_MV + (VIN0_MV - VIN_MV) * $exp(-t_int / TAU_LOOP_NS);
        target = on ? level : 0.0;
        tau    = (target > vin_mv) ? TAU_RISE_NS : TAU_FALL_NS;
        vin_mv = target + (vin_mv - target) * $exp(-STEP_NS / tau);
    end

endmodule
