module tha (
    input  logic clk,
    input  logic track,
    input  real  dt,
    input  real  vin,
    input  real  draw,
    input  real  alpha1,
    input  real  tau1,
    input  real  alpha3,
    input  real  alpha5,
    input  real  alpha7,
    input  real  tau3,
    input  real  bandwidth,
    input  real  droop,
    input  real  feedthrough,
    input  real  noise,
    input  real  gain1,
    input  real  gain3,
    input  real  gain5,
    input  real  kick1,
    input  real  kick3,
    output real  held,
    output real  vout
);
    localparam real PI = 3.141592653589793;

    real x3, x3_last, x_last, u, h, h_edge, slope, settle;
    logic tracking;

    // input buffer and switch in track
    always_comb begin
        x3 = vin * vin * vin;
        u = alpha1 * vin + tau1 * (vin - x_last) / dt
          + alpha3 * x3 + alpha5 * x3 * vin * vin + alpha7 * x3 * x3 * vin + tau3 * (x3 - x3_last) / dt;
    end

    always_ff @(posedge clk) begin
        x_last <= vin;
        x3_last <= x3;
        tracking <= track;
        if (track) begin
            // one pole of the measured bandwidth
            h <= h + (u - h) * (1.0 - $exp(-2.0 * PI * bandwidth * dt));
            slope <= (u - h) * 2.0 * PI * bandwidth;
        end else if (tracking) begin
            // hold edge: freeze, with the sampled noise
            h <= h + noise * draw;
            h_edge <= h;
        end else begin
            // droop toward zero, and the input through the open switch
            h <= h - droop * h * dt + feedthrough * alpha1 * (vin - x_last);
        end
    end

    // output stage on the held node, and the adc gate's sampling and kickback,
    // which follow the held node's slope at the hold edge
    always_comb begin
        settle = track ? 0.0 : (kick1 + kick3 * h_edge * h_edge) * slope;
        held = h;
        vout = gain1 * h + gain3 * h * h * h + gain5 * h * h * h * h * h + settle;
    end
endmodule
