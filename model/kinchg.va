// kinchg behavioural model: the charger macro and two 25 mAh cells
`include "constants.vams"
`include "disciplines.vams"

// a smooth step from 0 to 1 as x passes 0, about width wide
`define step(x, width) (0.5 * (1.0 + tanh((x) / (width))))

// a latch state held inside 0 to 1, because a long time step can carry it past either end
`define clamp(x) min(max((x), 0.0), 1.0)

// a smooth max of a and b, about width wide
`define smooth_max(a, b, width) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + (width) * (width))))

module kinchg(VIN, VSS, BAT, VBG, IBIAS, PD, CHEN, EOC, TRK, VSET);
    inout VIN, VSS, BAT, VBG, IBIAS, PD, CHEN, EOC, TRK, VSET;
    electrical VIN, VSS, BAT, VBG, IBIAS, PD, CHEN, EOC, TRK, VSET;

    // latch states, 0 to 1 V, each held by positive feedback through a tanh
    electrical above_floor, above_cell, arm, eoc, trk;

    // EN, rising and falling with the bias mirrors' time constant
    electrical en;

    // V_REF, settling with the buffer's time constant
    electrical ref;

    // from the block runs at each corner
    parameter real kref = 3.5;
    parameter real it_a = 100e-9 from (0:inf);
    parameter real kappa = 0.7 from (0:inf);
    parameter real lnr = 0.2006707;
    parameter real keoc = 0.1 from (0:1);
    parameter real krearm = 0.5 from (0:1);
    parameter real ktrk = 0.1 from (0:1];
    parameter real g = 20000 from (0:inf);
    parameter real g_low = 20000 from (0:inf);
    parameter real vdet_fall = 3.0;
    parameter real vdet_rise = 3.04;
    parameter real idet_a = 1e-6 from [0:inf);
    parameter real iq_a = 30e-6 from [0:inf);
    parameter real kfloor_rise = 2.8333;    // 3.40 V at VBG 1.2 V
    parameter real kfloor_fall = 2.75;      // 3.30 V
    parameter real vok_rise = 0.23;
    parameter real vok_fall = 0.15;
    parameter real v_hr = 0.45;
    parameter real v_floor = 3.8;
    parameter real kpass = 0.0 from [0:inf);
    parameter real vpass = 0.1 from (0:inf);

    // design values
    parameter real vcut = 0.1;
    parameter real ibias_nom = 100e-9;
    parameter real ileak_a = 10e-9 from [0:inf);
    parameter real tau = 1e-6 from (0:inf);
    parameter real tau_ref = 10e-6 from (0:inf);
    parameter real tau_en = 2e-6 from (0:inf);

    real vin, vbat, vbg, ut, pd_high, chen_high, enable, floor_trip, cell_trip;
    real ibias, tail, vref, x, ratio, iout, gain, eoc_trip, trk_trip, cut, pass, icharge, vset;

    analog begin
        vin = V(VIN, VSS);
        vbat = V(BAT, VSS);
        vbg = V(VBG, VSS);
        ut = $vt;

        // inputs: CMOS levels referred to VIN
        pd_high = `step(V(PD, VSS) - 0.5 * vin, 0.3);
        chen_high = `step(V(CHEN, VSS) - 0.5 * vin, 0.3);

        // UVLO: VIN above a floor against VBG and above the cell by V_OK, each with hysteresis
        floor_trip = vbg * (kfloor_rise + (kfloor_fall - kfloor_rise) * V(above_floor));
        I(above_floor) <+ V(above_floor) - `step(vin - floor_trip, 0.005);
        I(above_floor) <+ ddt(tau * V(above_floor));
        cell_trip = vbat + vok_rise + (vok_fall - vok_rise) * V(above_cell);
        I(above_cell) <+ V(above_cell) - `step(vin - cell_trip, 0.005);
        I(above_cell) <+ ddt(tau * V(above_cell));
        I(en) <+ V(en) - V(above_floor) * V(above_cell) * (1.0 - pd_high);
        I(en) <+ ddt(tau_en * V(en));
        enable = V(en);

        // IBIAS pin sinks its current into 1 Mohm, so 100 nA reads 0.1 V
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / 1e6;
        ibias = V(IBIAS, VSS) / 1e6;
        I(VBG, VSS) <+ V(VBG, VSS) / 1e12;
        I(PD, VSS) <+ V(PD, VSS) / 1e12;
        I(CHEN, VSS) <+ V(CHEN, VSS) / 1e12;

        // 3 V detector: TRK high below the falling trip, low above the rising one, high when off
        trk_trip = vdet_fall + (vdet_rise - vdet_fall) * V(trk);
        I(trk) <+ V(trk) - (1.0 - enable * (1.0 - `step(trk_trip - vbat, 2e-4)));
        I(trk) <+ ddt(tau * V(trk));

        // OTA: tail after the steal, tanh of the distance from V_REF, output clamped at zero
        tail = it_a * ibias / ibias_nom * (1.0 - (1.0 - ktrk) * `clamp(V(trk)));
        I(ref) <+ V(ref) - kref * vbg * enable;
        I(ref) <+ ddt(tau_ref * V(ref));
        vref = V(ref);
        x = (kappa * (vref - vbat) / ut + lnr) / 2.0;
        ratio = 0.5 * (tanh(x) + sqrt(tanh(x) * tanh(x) + 1e-8));
        iout = tail * ratio;

        // end of charge: fires below keoc of the tail, high when off; it releases above keoc after EN rises and
        // above krearm once ARM is set by its first fall. ARM sets only once EOC is below 0.1, and the trip moves
        // only with EOC above 0.1, so setting ARM cannot turn a fall back; above 0.1 the trip follows EOC, which
        // makes the rise regenerate as the comparator's Schmitt stage does
        I(arm) <+ V(arm) - enable * `step(V(arm) + (1.0 - V(eoc)) - 0.9, 0.02);
        I(arm) <+ ddt(tau * V(arm));
        eoc_trip = keoc + (krearm - keoc) * V(arm) * `clamp((V(eoc) - 0.1) / 0.8);
        I(eoc) <+ V(eoc) - (1.0 - enable * (1.0 - `step(eoc_trip - ratio, 2e-4)));
        I(eoc) <+ ddt(tau * V(eoc));

        // chain gain moves between its I_T/10 and I_T points with the output current, and the pass device
        // loses current as its VSD falls
        gain = g_low + (g - g_low) * (iout - 0.1 * it_a) / (0.9 * it_a);
        cut = `step(vin - vbat - vcut, 0.01);
        pass = max(1.0 - kpass * exp(-max(vin - vbat, 0.0) / vpass), 0.0);
        icharge = gain * iout * pass * (1.0 - `clamp(V(eoc))) * chen_high * enable * cut;

        I(VIN, BAT) <+ icharge;
        I(VIN, VSS) <+ iq_a * enable;
        I(BAT, VSS) <+ idet_a * enable + ileak_a;

        // VSET is half of V_T, the cell plus its head room or the floor, whichever is higher
        vset = enable * `smooth_max(vbat + v_hr, v_floor, 0.01) / 2.0;

        // outputs through 1 kohm: EOC swings to VIN, TRK to BAT
        I(EOC, VSS) <+ (V(EOC, VSS) - vin * V(eoc)) / 1e3;
        I(TRK, VSS) <+ (V(TRK, VSS) - vbat * V(trk)) / 1e3;
        I(VSET, VSS) <+ (V(VSET, VSS) - vset) / 1e3;
    end
endmodule

// Cell: open-circuit voltage from its state of charge, behind its series resistance. SOC is a node (1 V is
// full), so a testbench sets the starting charge with .ic. The table is OCV/OCVmax against state of charge with
// OCVmax = 4.2 V and OCVmin = 2.5 V, from the Modelica Standard Library's example battery cell
// (Modelica.Electrical.Batteries.ParameterRecords.ExampleData, parameter OCV_SOC).
module kinchg_cell(P, N, SOC);
    inout P, N, SOC;
    electrical P, N, SOC;

    parameter real capacity_mah = 25 from (0:inf);
    parameter real rs = 2 from (0:inf);
    parameter real ocv_max = 4.2;

    real s, ocv, charge;

    analog function real segment;
        input s, s0, s1, y0, y1;
        real s, s0, s1, y0, y1;
        begin
            segment = (y1 - y0) / (s1 - s0) * min(max(s - s0, 0.0), s1 - s0);
        end
    endfunction

    analog begin
        s = V(SOC);
        charge = capacity_mah * 3.6;

        // linear between the points, and on past either end with the end segment's slope
        ocv = 0.595 + (0.656 - 0.595) / 0.01 * min(s, 0.0) + (0.980 - 1.000) / 0.05 * min(1.0 - s, 0.0)
            + segment(s, 0.00, 0.01, 0.595, 0.656) + segment(s, 0.01, 0.02, 0.656, 0.688)
            + segment(s, 0.02, 0.03, 0.688, 0.714) + segment(s, 0.03, 0.04, 0.714, 0.737)
            + segment(s, 0.04, 0.05, 0.737, 0.744) + segment(s, 0.05, 0.06, 0.744, 0.750)
            + segment(s, 0.06, 0.07, 0.750, 0.754) + segment(s, 0.07, 0.08, 0.754, 0.756)
            + segment(s, 0.08, 0.09, 0.756, 0.758) + segment(s, 0.09, 0.10, 0.758, 0.761)
            + segment(s, 0.10, 0.15, 0.761, 0.774) + segment(s, 0.15, 0.20, 0.774, 0.786)
            + segment(s, 0.20, 0.25, 0.786, 0.795) + segment(s, 0.25, 0.30, 0.795, 0.804)
            + segment(s, 0.30, 0.35, 0.804, 0.811) + segment(s, 0.35, 0.40, 0.811, 0.818)
            + segment(s, 0.40, 0.45, 0.818, 0.826) + segment(s, 0.45, 0.50, 0.826, 0.835)
            + segment(s, 0.50, 0.55, 0.835, 0.843) + segment(s, 0.55, 0.60, 0.843, 0.855)
            + segment(s, 0.60, 0.65, 0.855, 0.871) + segment(s, 0.65, 0.70, 0.871, 0.888)
            + segment(s, 0.70, 0.75, 0.888, 0.905) + segment(s, 0.75, 0.80, 0.905, 0.926)
            + segment(s, 0.80, 0.85, 0.926, 0.943) + segment(s, 0.85, 0.90, 0.943, 0.964)
            + segment(s, 0.90, 0.95, 0.964, 0.980) + segment(s, 0.95, 1.00, 0.980, 1.000);
        ocv = ocv * ocv_max;

        // charge in from P integrates on SOC
        I(P, N) <+ (V(P, N) - ocv) / rs;
        I(SOC) <+ ddt(charge * V(SOC)) - (V(P, N) - ocv) / rs;
    end
endmodule

// LiCoO2/graphite cell, the same as kinchg_cell but with its open-circuit voltage in volts from the electrodes'
// potentials and stoichiometry limits of the LIONSIMBA toolbox's LiCoO2/LiC6 cell, in "LIONSIMBA: A Matlab
// framework based on a finite volume model suitable for Li-ion battery design, simulation, and control"
// (Torchio, Magni, Gopaluni, Braatz, Raimondo): the default parameter set's Stoichiometry Limits and the
// positive and negative electrodes' open-circuit potentials at the reference temperature. Its open-circuit
// voltage runs from 2.70 V empty to 4.17 V full, so the table goes on to 105 % to hold float.
module kinchg_lco(P, N, SOC);
    inout P, N, SOC;
    electrical P, N, SOC;

    parameter real capacity_mah = 25 from (0:inf);
    parameter real rs = 2 from (0:inf);

    real s, ocv, charge;

    analog function real segment;
        input s, s0, s1, y0, y1;
        real s, s0, s1, y0, y1;
        begin
            segment = (y1 - y0) / (s1 - s0) * min(max(s - s0, 0.0), s1 - s0);
        end
    endfunction

    analog begin
        s = V(SOC);
        charge = capacity_mah * 3.6;

        // LiCoO2/graphite table, generated by model/lco_ocv.py
        ocv = 2.7010 + 33.4000 * min(s, 0.0) - 1.8060 * min(1.05 - s, 0.0)
            + segment(s, 0.00, 0.01, 2.7010, 3.0350) + segment(s, 0.01, 0.02, 3.0350, 3.1855)
            + segment(s, 0.02, 0.03, 3.1855, 3.2797) + segment(s, 0.03, 0.04, 3.2797, 3.3484)
            + segment(s, 0.04, 0.05, 3.3484, 3.4025) + segment(s, 0.05, 0.06, 3.4025, 3.4470)
            + segment(s, 0.06, 0.07, 3.4470, 3.4845) + segment(s, 0.07, 0.08, 3.4845, 3.5165)
            + segment(s, 0.08, 0.09, 3.5165, 3.5442) + segment(s, 0.09, 0.10, 3.5442, 3.5683)
            + segment(s, 0.10, 0.15, 3.5683, 3.6517) + segment(s, 0.15, 0.20, 3.6517, 3.6987)
            + segment(s, 0.20, 0.25, 3.6987, 3.7281) + segment(s, 0.25, 0.30, 3.7281, 3.7495)
            + segment(s, 0.30, 0.35, 3.7495, 3.7676) + segment(s, 0.35, 0.40, 3.7676, 3.7850)
            + segment(s, 0.40, 0.45, 3.7850, 3.8032) + segment(s, 0.45, 0.50, 3.8032, 3.8229)
            + segment(s, 0.50, 0.55, 3.8229, 3.8445) + segment(s, 0.55, 0.60, 3.8445, 3.8683)
            + segment(s, 0.60, 0.65, 3.8683, 3.8943) + segment(s, 0.65, 0.70, 3.8943, 3.9227)
            + segment(s, 0.70, 0.75, 3.9227, 3.9536) + segment(s, 0.75, 0.80, 3.9536, 3.9872)
            + segment(s, 0.80, 0.85, 3.9872, 4.0239) + segment(s, 0.85, 0.90, 4.0239, 4.0648)
            + segment(s, 0.90, 0.95, 4.0648, 4.1121) + segment(s, 0.95, 1.00, 4.1121, 4.1715)
            + segment(s, 1.00, 1.05, 4.1715, 4.2618);
        // end of generated table

        I(P, N) <+ (V(P, N) - ocv) / rs;
        I(SOC) <+ ddt(charge * V(SOC)) - (V(P, N) - ocv) / rs;
    end
endmodule
