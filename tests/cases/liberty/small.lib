/* a test input: a Liberty of one inverter, written for the Verilog writer's tests */
library (test_lib) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell ("sarco_b__inv_1") {
    area : 5.6304 ;
    pin ("A") { direction : input ; capacitance : 0.0023 ; }
    pin ("Y") {
      direction : output ;
      function : "(!A)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise ("del_2x3") {
          index_1 ("0.01, 0.1, 1.5") ;
          index_2 ("0.0005, 0.005") ;
          values ("0.02, 0.05", \
                  "0.03, 0.06", \
                  "0.20, 0.30") ;
        }
        cell_fall ("del_2x3") {
          index_1 ("0.01, 0.1, 1.5") ;
          index_2 ("0.0005, 0.005") ;
          values ("0.01, 0.04", "0.02, 0.045", "0.15, 0.25") ;
        }
      }
    }
  }
}
