/* Two cells on a 2 x 2 grid around the second_edge bench's point, for tests/test_second_edge.py. */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (DLYS2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (bolt_delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.15", "0.12, 0.2");
        }
        cell_fall (bolt_delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.16", "0.11, 0.3");
        }
      }
    }
  }
  cell (PDLY2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S";
        cell_rise (bolt_delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.15", "0.12, 0.16");
        }
      }
    }
  }
  cell (DLYS4_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (bolt_delay) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.3, 0.35", "0.32, 0.4");
        }
      }
    }
  }
}
