// wicapring pixel model: ring frequency against sensed capacitance, supply and temperature

`include "constants.vams"
`include "disciplines.vams"

// Static model. csen carries C_sen in fF as a voltage, vdd the supply in volts, and freq gives
// the ring's frequency in MHz as a voltage.
module wicapring_pixel(csen, vdd, freq);
    input csen, vdd;
    output freq;
    electrical csen, vdd, freq;

    // row pins
    parameter integer code = 48 from [1:127];
    parameter real vref = 0.20 from [0.15:0.25];

    // design ratios, never fitted
    parameter real master_units = 48;
    parameter real fall_ratio = 3;

    // resistor bank at the row's mix code, from a DC run of the bank
    parameter real r0 = 20e3 from (0:inf);
    parameter real tc1 = 0;
    parameter real tc2 = 0;

    // trip voltage V_th + V_ov sqrt(I_D / 10 uA), from transients of the pixel on an ideal current
    parameter real vth = 0.25;
    parameter real vth_tc = 0;
    parameter real vov = 0.45 from (0:inf);

    // capacitances seen by the row current, from the same transients
    parameter real c0 = 105e-15 from (0:inf);
    parameter real cp = 20e-15 from (0:inf);
    parameter real cfall = 40e-15 from [0:inf);
    parameter real lag = 2.2 from [0:inf);

    // saline spreading resistance rho/(4r) of the 40 um electrode
    parameter real rs = 7.75e3 from [0:inf);

    real dt, r_bank, i_d, v_trip, c_sen, c_eff, period;

    analog begin
        dt = $temperature - 300.15;

        // row current
        r_bank = r0 * (1 + tc1 * dt + tc2 * dt * dt);
        i_d = vref / r_bank * code / master_units;

        // trip of the next stage's NMOS
        v_trip = vth + vth_tc * dt + vov * sqrt(i_d / 10e-6);

        // The electrode's node crosses early because C_sen charges through rs and lags the node.
        c_sen = max(V(csen), 0) * 1e-15;
        c_eff = c0 + c_sen - lag * rs * (i_d / v_trip) * c_sen * c_sen / (cp + c_sen);

        // slow edges at I_D up to the trip, falling edges at fall_ratio I_D from the supply
        period = v_trip * c_eff / i_d + (V(vdd) - v_trip) * cfall / (fall_ratio * i_d);
        V(freq) <+ 1e-6 / period;
    end
endmodule
