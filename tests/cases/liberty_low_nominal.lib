/* ----------------------------------------------------------------------------
 * liberty_low_nominal.lib  Library nom_voltage below the latch's Vth
 * ---------------------------------------------------------------------------- */
library (onqrit_low_nominal) {
    delay_model : "table_lookup";
    voltage_unit : "1V" ;
    nom_voltage : 0.8;
    nom_temperature : 25;
}
