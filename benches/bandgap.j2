{# the reference's testbench: supply, the channel's pins on IREF and IBIAS, and the conveyor Q1 that VREF must bias #}
{% macro fixture(iref_pin="0.3", ibias_pin="0.6") %}
Vdd vdd 0 {vdd}
XDUT vdd 0 vref iref ibias vbg gw_bandgap

* the channel's pins: IREF and IBIAS sink their currents out of these sources
Viref iref 0 {{ iref_pin }}
Vibias ibias 0 {{ ibias_pin }}

* the channel's Q1, an npn13G2 of Nx = 4 at 100 uA, whose emitter VREF must hold 0.245 to 0.293 V above ground;
* fed from a supply of its own so that it is not counted in the reference's supply current
Vaux aux 0 1.5
Ivbe aux vbe 100u
XQVBE vbe vbe 0 0 npn13G2 Nx=4
{% endmacro %}
