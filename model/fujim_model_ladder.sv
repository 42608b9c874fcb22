// Window ladder: the two taps, as the comparators see them while they sample.
`timescale 1ns/1ps
module fujim_model_ladder
    import fujim_model_pkg::*;
(
    output real vrp,
    output real vrn
);
    initial begin
        vrp = parameter_value("vrp_tap");
        vrn = parameter_value("vrn_tap");
        if (vrp <= vrn)
            $fatal(1, "fujim_model_ladder: vrp_tap must lie above vrn_tap");
    end
endmodule
