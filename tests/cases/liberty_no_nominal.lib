/* ----------------------------------------------------------------------------
 * liberty_no_nominal.lib  nom_voltage only inside a nested group
 * ---------------------------------------------------------------------------- */
library (onqrit_no_nominal) {
    delay_model : "table_lookup";
    voltage_unit : "1V" ;
    operating_conditions(OC){
        voltage : 1.8 ;
        nom_voltage : 1.8 ;
    }
    nom_temperature : 25;
}
