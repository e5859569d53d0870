/* A latch whose Q stands low while EQ is high, with made-up numbers: EQ's fall raises Q. */
library ("sarco_b__tt_025C_1v80") {
    cell ("sarco_b__rng_eqlatch_s") {
        leakage_power () {
            value : 32000;
            when : "EQ";
        }
        leakage_power () {
            value : 0.15;
            when : "!EQ";
        }
        pin ("EQ") {
            direction : "input";
            fall_capacitance : 0.0012;
            rise_capacitance : 0.0011;
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                related_pin : "EQ";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002, 0.006");
                    values ("0.004, 0.004, 0.004", \
                            "0.004, 0.004, 0.005");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002, 0.006");
                    values ("0.03, 0.03, 0.03", \
                            "0.03, 0.03, 0.031");
                }
            }
            timing () {
                related_pin : "EQ";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002, 0.006");
                    values ("2.1, 2.2, 2.3", \
                            "2.0, 2.1, 1.5");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002, 0.006");
                    values ("0.05, 0.06, 0.07", \
                            "0.05, 0.06, 0.08");
                }
                timing_type : "falling_edge";
            }
            timing () {
                related_pin : "EQ";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002, 0.006");
                    values ("0.8, 0.8, 0.9", \
                            "0.8, 0.8, 0.9");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002, 0.006");
                    values ("0.2, 0.22, 0.25", \
                            "0.2, 0.22, 0.24");
                }
                timing_type : "rising_edge";
            }
        }
    }
}
