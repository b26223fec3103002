// Behavioural tracking bias: the unit current 2 alpha C_sc vdd f, as a voltage in microamps.

`include "disciplines.vams"

module octave_bias_model(iunit, vdd, vss);
    inout iunit, vdd, vss;
    electrical iunit, vdd, vss;

    parameter real alpha = 0.3 from (0:1);           // divider ratio
    parameter real c_sc = 54e-15 from (0:inf);       // F, one switched capacitor
    parameter real fin = 860e6 from (0:inf);         // Hz
    parameter real tracking = 1 from (0:inf);        // transistor unit current over the ideal one
    parameter real supply_units = 0 from [0:inf);    // unit currents the bias draws from vdd

    real unit;

    analog begin
        unit = 2 * alpha * c_sc * V(vdd, vss) * fin * tracking;
        V(iunit, vss) <+ 1e6 * unit;
        I(vdd, vss) <+ supply_units * unit;
    end
endmodule
