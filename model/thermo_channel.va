`include "disciplines.vams"

module thermo_channel(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, range, vout);
    inout vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, range, vout;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, range, vout;

    // sensing core: vs about its fit point
    parameter real tfit = 37.0;
    parameter real a0 = 0.68;
    parameter real a1 = -0.97e-3;
    parameter real a2 = 0.0;

    // trim taps as fractions of vref
    parameter real c0 = 0.55;
    parameter real c1 = 0.45e-3;
    parameter real rstring = 120e3;

    // closed-loop gain (R_L + R_s)/(R_below + R_s) of each range and its drift; taken with the
    // string attached, so the tap's source resistance R_s is in it
    parameter real g0 = 13.4;
    parameter real g1 = 46.3;
    parameter real k0 = 0.0;
    parameter real k1 = 0.0;

    // input-referred offset of each range and its drift
    parameter real e0 = 0.0;
    parameter real e1 = 0.0;
    parameter real d0 = 0.0;
    parameter real d1 = 0.0;

    real dt, vs, code, vtap, gain, offset, half;

    analog begin
        dt = $temperature - 273.15 - tfit;
        vs = a0 + a1*dt + a2*dt*dt;

        // static logic pins read against half the supply
        half = 0.5*V(vdd, vss);
        code = 0;
        if (V(trim0, vss) > half) code = code + 1;
        if (V(trim1, vss) > half) code = code + 2;
        if (V(trim2, vss) > half) code = code + 4;
        if (V(trim3, vss) > half) code = code + 8;
        if (V(trim4, vss) > half) code = code + 16;
        vtap = V(vref, vss)*(c0 + c1*code);

        if (V(range, vss) > half) begin
            gain = g1*(1 + k1*dt);
            offset = e1 + d1*dt;
        end else begin
            gain = g0*(1 + k0*dt);
            offset = e0 + d0*dt;
        end

        I(vref, vss) <+ V(vref, vss)/rstring;
        V(vout, vss) <+ gain*(vs + offset) - (gain - 1)*vtap;
    end
endmodule
