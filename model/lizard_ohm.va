// Lizard-Ohm channel: CSA, differentiator and PI servo as their small-signal circuits
`include "constants.vams"
`include "disciplines.vams"

module lizard_ohm(IN, OUT, VCM, BOOST);
    inout IN, OUT, VCM;
    input BOOST;
    electrical IN, OUT, VCM, BOOST;
    electrical CSAOUT, INN, STAGE, HOLD, PLATE, SERVO_NOISE;

    // CSA
    parameter real g_m1 = 4.5e-3 from (0:inf);
    parameter real a0_csa = 1e4 from (1:inf);
    parameter real c_in = 0.5e-12 from [0:inf);
    parameter real c_l = 0.5e-12 from [0:inf);
    parameter real c_int = 200e-15 from (0:inf);

    // differentiator
    parameter real c_d = 10e-12 from (0:inf);
    parameter real r_f = 200e3 from (0:inf);
    parameter real c_f = 530e-15 from (0:inf);
    parameter real c_inn = 0.5e-12 from [0:inf);
    parameter real a0_diff = 1e4 from (1:inf);
    parameter real gbw = 75e6 from (0:inf);

    // servo and attenuator
    parameter real g_p = 10e-6 from (0:inf);
    parameter real g_i = 60e-9 from (0:inf);
    parameter real g_hold = 1e-6 from (0:inf);
    parameter real c_s = 6e-12 from (0:inf);
    parameter real r_b = 1.1e6 from (0:inf);
    parameter real r_switch = 10e3 from (0:inf);
    parameter real n_att = 1000 from (0:inf);
    parameter real k_boost = 10 from [1:inf);
    parameter real v_boost = 0.6;

    // noise: CSA, differentiator and servo input voltages, current at IN (flicker densities at 1 Hz)
    parameter real e_n1 = 2e-9 from [0:inf);
    parameter real e_f1 = 200e-9 from [0:inf);
    parameter real e_n2 = 10e-9 from [0:inf);
    parameter real e_f2 = 0 from [0:inf);
    parameter real e_n3 = 100e-9 from [0:inf);
    parameter real e_f3 = 0 from [0:inf);
    parameter real i_n = 5e-15 from [0:inf);
    parameter real i_f = 0 from [0:inf);

    real boosted, g_integral, g_series, w_pole, v_servo;

    analog begin
        // BOOST as a smooth gear, so that the solver sees no edge of its own
        boosted = 0.5 * (1 + tanh((V(BOOST) - v_boost) / 0.02));
        g_integral = g_i * (1 + (k_boost * k_boost - 1) * boosted);
        g_series = boosted / r_b + (1 - boosted) / r_switch;
        w_pole = `M_TWO_PI * gbw / a0_diff;

        // CSA: transconductor into CSAOUT, C_int back to IN
        I(IN) <+ c_in * ddt(V(IN));
        I(CSAOUT) <+ -g_m1 * V(VCM, IN) + g_m1 / a0_csa * V(CSAOUT, VCM) + c_l * ddt(V(CSAOUT));
        I(CSAOUT) <+ white_noise(g_m1 * g_m1 * e_n1 * e_n1, "csa_white");
        I(CSAOUT) <+ flicker_noise(g_m1 * g_m1 * e_f1 * e_f1, 1, "csa_flicker");
        I(CSAOUT, IN) <+ c_int * ddt(V(CSAOUT, IN));

        // differentiator: C_d into the virtual ground, R_f parallel C_f, single-pole OTA
        I(CSAOUT, INN) <+ c_d * ddt(V(CSAOUT, INN));
        I(INN) <+ c_inn * ddt(V(INN));
        I(OUT, INN) <+ V(OUT, INN) / r_f + c_f * ddt(V(OUT, INN));
        I(OUT, INN) <+ white_noise(4 * `P_K * $temperature / r_f, "feedback_resistor");
        I(STAGE, VCM) <+ V(STAGE, VCM) - a0_diff * V(VCM, INN) + ddt(V(STAGE, VCM)) / w_pole;
        I(STAGE, VCM) <+ white_noise(a0_diff * a0_diff * e_n2 * e_n2, "differentiator_white");
        I(STAGE, VCM) <+ flicker_noise(a0_diff * a0_diff * e_f2 * e_f2, 1, "differentiator_flicker");
        // The output is written against VCM and returns its current to ground. OpenVAF compiled
        // the plainer V(OUT) <+ V(STAGE) into a model that lost the whole signal in AC, depending
        // on which noise terms stood around it, so we keep this form.
        V(OUT) <+ V(STAGE, VCM) + V(VCM);

        // servo: proportional and integral paths into the attenuator, R_b shorted in the normal gear
        // Its input noise is a node voltage, so that both paths carry the same noise.
        I(SERVO_NOISE) <+ V(SERVO_NOISE);
        I(SERVO_NOISE) <+ white_noise(e_n3 * e_n3, "servo_white");
        I(SERVO_NOISE) <+ flicker_noise(e_f3 * e_f3, 1, "servo_flicker");
        v_servo = V(CSAOUT, VCM) + V(SERVO_NOISE);
        I(HOLD) <+ -g_integral * v_servo;
        I(HOLD, PLATE) <+ g_series * V(HOLD, PLATE);
        I(PLATE) <+ c_s * ddt(V(PLATE));
        I(IN) <+ -(g_p * v_servo + g_hold * V(HOLD, VCM)) / n_att;

        // shot and leakage noise at IN
        I(IN) <+ white_noise(i_n * i_n, "input_white");
        I(IN) <+ flicker_noise(i_f * i_f, 1, "input_flicker");
    end
endmodule
