/* a library with the latch's arc alone, for the hand check's test (numbers made up) */
library ("sarco_b__tt_025C_1v80") {
    cell ("sarco_b__rng_eqlatch_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "EQ";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002");
                    values ("1.05, 1.1", \
                            "1.0, 1.05");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.002");
                    values ("2.1, 2.2", \
                            "2.0, 2.1");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
