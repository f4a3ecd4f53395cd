// Behavioural model of the cutring up-conversion mixer for system and burst runs.
`include "constants.vams"
`include "disciplines.vams"

module cutring_model(vdd, vss, lo, bbp, bbn, rfp, rfn, en);
    inout vdd, vss, lo, bbp, bbn, rfp, rfn, en;
    electrical vdd, vss, lo, bbp, bbn, rfp, rfn, en;
    electrical wake;

    // BASEBAND PORT
    parameter real rin = 1.0e3 from (0:inf);        // differential input resistance
    parameter real cin = 1.0e-12 from [0:inf);      // differential input capacitance, the baseband pole

    // LO PORT AND COMMUTATION
    parameter real r_lo = 50.0 from (0:inf);        // termination to vss
    parameter real k_lo = 20.0 from (0:inf);        // slope of the commutation function, 1/V

    // CONVERSION AND COMPRESSION
    parameter real gain = 1.0 from (0:inf);         // open-circuit output per baseband volt with a square commutation
    parameter real v_sat = 1.0 from (0:inf);        // Rapp saturation of the open-circuit output
    parameter real p_rapp = 2.0 from (0:inf);       // Rapp smoothness
    parameter real a_ft = 0.0;                      // LO feedthrough at the open-circuit output
    parameter real rout = 200.0 from (0:inf);       // differential output resistance

    // WAKE
    parameter real tau_on = 10e-9 from (0:inf);     // wake node, en rising
    parameter real tau_off = 0.3e-9 from (0:inf);   // wake node, en falling
    parameter real wake_threshold = 0.5 from (0:1); // wake node level at which the gain turns on
    parameter real wake_width = 0.05 from (0:inf);  // width of that turn-on
    parameter real v_en_width = 0.02 from (0:inf);  // enable threshold width at vdd/2

    real c_node, level, commutation, product, compressed, v_out, enabled;
    real tau, turn_on;

    analog begin
        // The wake node carries 1 pF so its current stays near milliamps.
        c_node = 1e-12;

        // BASEBAND PORT
        I(bbp, vss) <+ 2.0 * V(bbp, vss) / rin;
        I(bbn, vss) <+ 2.0 * V(bbn, vss) / rin;
        I(bbp, bbn) <+ cin * ddt(V(bbp, bbn));

        // COMMUTATION
        I(lo, vss) <+ V(lo, vss) / r_lo;
        commutation = tanh(k_lo * V(lo, vss));

        // CONVERSION AND RAPP COMPRESSION
        product = gain * commutation * V(bbp, bbn);
        compressed = product / pow(1.0 + pow(abs(product) / v_sat, 2.0 * p_rapp), 0.5 / p_rapp);

        // WAKE NODE
        // The node follows en with the rising or the falling time constant, by the sign of its error, and
        // the gain turns on smoothly as it passes the threshold, scaled to 0 asleep and 1 awake.
        enabled = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / v_en_width));
        tau = tau_off + (tau_on - tau_off) * 0.5 * (1.0 + tanh((enabled - V(wake)) / 0.01));
        I(wake) <+ c_node * (V(wake) - enabled) / tau + c_node * ddt(V(wake));
        turn_on = (tanh((V(wake) - wake_threshold) / wake_width) + tanh(wake_threshold / wake_width))
                  / (tanh((1.0 - wake_threshold) / wake_width) + tanh(wake_threshold / wake_width));

        // OUTPUT
        level = turn_on;
        v_out = level * (compressed + a_ft * commutation);
        I(rfp, vss) <+ 2.0 * (V(rfp, vss) - 0.5 * v_out) / rout;
        I(rfn, vss) <+ 2.0 * (V(rfn, vss) + 0.5 * v_out) / rout;
    end
endmodule
