/* ----------------------------------------------------------------------------
 * liberty_nominal.lib  Library nom_voltage 1.2 V beside nested and commented ones
 * ---------------------------------------------------------------------------- */
library (onqrit_nominal) {
    delay_model : "table_lookup";
    voltage_unit : "1V" ;
    operating_conditions(OC){
        voltage : 3.3 ;
        nom_voltage : 3.3 ;
    }
    /* nom_voltage : 5.0; */
    nom_voltage : 1.2;
    nom_temperature : 25;
}
