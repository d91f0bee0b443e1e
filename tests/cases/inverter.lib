/* ----------------------------------------------------------------------------
   inverter.lib : one-cell library for the Liberty reader tests
   ---------------------------------------------------------------------------- */
library (shade33_reader) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 3.3 ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.1") ;
    index_2 ("0.005, 0.01") ;
  }
  cell (shade33_inv_1) {
    area : 4.32 ;
    pin (A) {
      direction : input ;
      capacitance : 0.0021 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        /* rise and fall differ at
           every point */
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1") ;
          index_2 ("0.005, 0.01") ;
          values ("0.0311, 0.0427", \
                  "0.0398, 0.0519") ;
        }
        cell_fall (delay_2x2) {
          values ("0.0254, 0.0346", \
                  "0.0330, 0.0431") ;
        }
      }
    }
  }
}
