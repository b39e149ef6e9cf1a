/* ----------------------------------------------------------------------------
 * liberty_garbled_nominal.lib  Library group with a garbled nom_voltage
 * ---------------------------------------------------------------------------- */
library (onqrit_garbled_nominal) {
    delay_model : "table_lookup";
    voltage_unit : "1V" ;
    nom_voltage : 1.8.0;
    nom_temperature : 25;
}
