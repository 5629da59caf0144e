// ----------------------------------------------------------------------
// olexa_tx_model.sv  on-off-keyed transmitter as carrier envelope
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module olexa_tx_model #(
    parameter real VIN_MV      = 55.0,  // settled carrier peak at the receiver gates
    parameter real START_NS    = 0.4,
    parameter real TAU_RISE_NS = 0.2,
    parameter real STOP_NS     = 0.5,
    parameter real TAU_FALL_NS = 0.3,
    parameter real STEP_NS     = 0.005
) (
    input  logic din,
    output real  vin_mv
);

    // start and stop
    // Each din edge is scheduled on its own, so a bit shorter than the
    // delays still moves the target.
    real target = 0.0;

    always @(din)
        target <= #((din ? START_NS : STOP_NS) * 1.0ns) (din ? VIN_MV : 0.0);

    // envelope
    real tau;

    initial vin_mv = 0.0;

    always #(STEP_NS) begin
        tau    = (target > vin_mv) ? TAU_RISE_NS : TAU_FALL_NS;
        vin_mv = target + (vin_mv - target) * $exp(-STEP_NS / tau);
    end

endmodule
