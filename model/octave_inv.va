// Behavioural inverters of the LO generator: a single-pole gm stage with tanh limiting and rail clamps.

`include "disciplines.vams"

// FIXED LIMITS

module octave_inv(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;

    parameter real gm = 1e-3 from (0:inf);          // A/V, at the trip point
    parameter real vtrip = 0.6;                      // V above vss
    parameter real iup = 1e-4 from (0:inf);          // A, tanh limit of the pull-up drive
    parameter real idn = 1e-4 from (0:inf);          // A, tanh limit of the pull-down drive
    parameter real ishoot = 0 from [0:inf);          // A, through both sides at the trip point
    parameter real lambda_up = 0 from [0:inf);       // 1/V
    parameter real lambda_dn = 0 from [0:inf);       // 1/V
    parameter real lambda_trip = 0 from [0:inf);     // 1/V, of the shoot-through
    parameter real vknee_up = 0.1 from (0:inf);      // V
    parameter real vknee_dn = 0.1 from (0:inf);      // V
    parameter real cin = 1e-15 from [0:inf);         // F, input to vss
    parameter real cout = 1e-15 from [0:inf);        // F, output to vss
    parameter real cmiller = 0 from [0:inf);         // F, input to output

    real supply, overdrive, drive, shoot, slope_up, slope_down;
    real headroom_up, headroom_down, current_up, current_down;

    analog begin
        supply = V(vdd, vss);
        overdrive = V(in, vss) - vtrip;

        // Signed drive, positive pulling down. Each side saturates at its own limit, with slope gm at the trip.
        if (overdrive > 0)
            drive = idn * tanh(gm * overdrive / idn);
        else
            drive = iup * tanh(gm * overdrive / iup);

        // The shoot-through fades over 2 ishoot / gm, the distance in which half of gm would switch it off.
        shoot = 0;
        if (ishoot > 0)
            shoot = ishoot * (1 - pow(tanh(gm * overdrive / (2 * ishoot)), 2));

        // Each side's current fades to zero at its rail and reverses past it. The output slopes stop at the
        // rails, so that no side can drive the output away beyond them. The shoot-through has its own slope,
        // which sets the gain at the trip point.
        headroom_up = V(vdd, out);
        headroom_down = V(out, vss);
        slope_up = min(max(headroom_up, 0), supply) - supply / 2;
        slope_down = min(max(headroom_down, 0), supply) - supply / 2;
        current_up = (max(-drive, 0) * (1 + lambda_up * slope_up) + shoot * (1 + lambda_trip * slope_up))
                     * tanh(headroom_up / vknee_up);
        current_down = (max(drive, 0) * (1 + lambda_dn * slope_down) + shoot * (1 + lambda_trip * slope_down))
                       * tanh(headroom_down / vknee_dn);

        I(vdd, out) <+ current_up;
        I(out, vss) <+ current_down;
        I(in, vss) <+ cin * ddt(V(in, vss));
        I(out, vss) <+ cout * ddt(V(out, vss));
        I(in, out) <+ cmiller * ddt(V(in, out));
    end
endmodule

// CURRENT-LIMITED CORRECTOR

// V(iunit) carries the bias's unit current as volts numerically equal to microamps. Drive, limits and
// shoot-through are given per unit current. Only the limits, which are mirror copies of the bias diodes, follow
// it closely; gm grows about as its square root, so a parameter set holds at the frequency it was fitted at.
module octave_invlim(in, out, iunit, vdd, vss);
    inout in, out, iunit, vdd, vss;
    electrical in, out, iunit, vdd, vss;

    parameter real gm_unit = 10 from (0:inf);        // A/V per A of unit current, at the trip point
    parameter real vtrip = 0.6;                      // V above vss
    parameter real ratio_up = 1 from (0:inf);        // pull-up tanh limit over the unit current
    parameter real ratio_dn = 1 from (0:inf);        // pull-down tanh limit over the unit current
    parameter real shoot_unit = 0.1 from (0:inf);    // shoot-through at the trip over the unit current
    parameter real lambda_up = 0 from [0:inf);       // 1/V
    parameter real lambda_dn = 0 from [0:inf);       // 1/V
    parameter real lambda_trip = 0 from [0:inf);     // 1/V, of the shoot-through
    parameter real vknee_up = 0.1 from (0:inf);      // V
    parameter real vknee_dn = 0.1 from (0:inf);      // V
    parameter real cin = 1e-15 from [0:inf);         // F, input to vss
    parameter real cout = 1e-15 from [0:inf);        // F, output to vss
    parameter real cmiller = 0 from [0:inf);         // F, input to output

    real unit, gm, iup, idn, ishoot;
    real supply, overdrive, drive, shoot, slope_up, slope_down;
    real headroom_up, headroom_down, current_up, current_down;

    analog begin
        // A floor keeps the tanh arguments finite while the bias is off.
        unit = max(1e-6 * V(iunit, vss), 1e-12);
        gm = gm_unit * unit;
        iup = ratio_up * unit;
        idn = ratio_dn * unit;
        ishoot = shoot_unit * unit;

        supply = V(vdd, vss);
        overdrive = V(in, vss) - vtrip;

        if (overdrive > 0)
            drive = idn * tanh(gm * overdrive / idn);
        else
            drive = iup * tanh(gm * overdrive / iup);
        shoot = ishoot * (1 - pow(tanh(gm * overdrive / (2 * ishoot)), 2));

        headroom_up = V(vdd, out);
        headroom_down = V(out, vss);
        slope_up = min(max(headroom_up, 0), supply) - supply / 2;
        slope_down = min(max(headroom_down, 0), supply) - supply / 2;
        current_up = (max(-drive, 0) * (1 + lambda_up * slope_up) + shoot * (1 + lambda_trip * slope_up))
                     * tanh(headroom_up / vknee_up);
        current_down = (max(drive, 0) * (1 + lambda_dn * slope_down) + shoot * (1 + lambda_trip * slope_down))
                       * tanh(headroom_down / vknee_dn);

        I(vdd, out) <+ current_up;
        I(out, vss) <+ current_down;
        I(in, vss) <+ cin * ddt(V(in, vss));
        I(out, vss) <+ cout * ddt(V(out, vss));
        I(in, out) <+ cmiller * ddt(V(in, out));
    end
endmodule
