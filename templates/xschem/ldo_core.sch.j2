{% import "macros.j2" as draw -%}
{% macro device(name, x, y, d, g, s, b) -%}
{% set size = design.devices[name[1:] | lower] -%}
{{ draw.mos(name, size.kind, x=x, y=y, w=size.w_um, l=size.l_um, ng=size.ng, d=d, g=g, s=s, b=b) }}
{%- endmacro %}
{% macro chain(name, x, y, top, bottom) -%}
{% set unit = design.resistors[name[1:] | lower] -%}
{% for index in range(unit.units) -%}
{% set plus = top if index == 0 else (name | lower) ~ "_" ~ index -%}
{% set minus = bottom if index == unit.units - 1 else (name | lower) ~ "_" ~ (index + 1) -%}
{{ draw.rppd(name ~ (index + 1), x=x + index, y=y, w=unit.w_um, l=unit.l_um, plus=plus, minus=minus) }}
{% endfor -%}
{%- endmacro %}
{{ draw.iopin("VIN", 0) }}
{{ draw.iopin("VSS", 1) }}
{{ draw.iopin("VOUT", 2) }}
{{ draw.ipin("FB", 3) }}
{{ draw.ipin("VREF", 4) }}
{{ draw.ipin("EN", 5) }}
{{ draw.opin("REF_RAMP", 6) }}
{{ draw.opin("EA_OUT", 7) }}
{{ draw.opin("GATE", 8) }}
{{ draw.opin("mz", 9) }}
{{ draw.opin("d_ref", 10) }}

{#- bias #}
{{ device("MBIAS_DIODE", 0, 0, d="pb", g="pb", s="VIN", b="VIN") }}
{{ device("MBIAS_SOURCE", 1, 0, d="s1", g="pb", s="VIN", b="VIN") }}
{{ device("MBIAS_FOLLOWER", 2, 0, d="VSS", g="VREF", s="s1", b="s1") }}
{{ device("MBIAS_NMOS", 3, 0, d="pb", g="s1", s="s2", b="VSS") }}
{{ device("MBIAS_OFF", 5, 0, d="pb", g="en_hv", s="VIN", b="VIN") }}
{{ chain("RBIAS", 0, 1, top="s2", bottom="VSS") }}

{#- bias start #}
{{ device("MSTART", 4, 0, d="s1", g="st", s="VIN", b="VIN") }}
{{ device("MSTART_SENSE", 6, 0, d="st", g="pb", s="VIN", b="VIN") }}
{{ device("MSTART_SWITCH", 7, 0, d="st", g="EN", s="sk", b="VSS") }}
{{ device("MSTART_SINK", 9, 0, d="sk", g="VREF", s="VSS", b="VSS") }}
{{ device("MSTART_OFF", 8, 0, d="st", g="en_hv", s="VIN", b="VIN") }}

{#- enable level shifter #}
{{ device("MSHIFT_N", 0, 2, d="enb", g="EN", s="VSS", b="VSS") }}
{{ device("MSHIFT_P", 1, 2, d="enb", g="VSS", s="VIN", b="VIN") }}
{{ device("MINV_P", 2, 2, d="en_hv", g="enb", s="VIN", b="VIN") }}
{{ device("MINV_N", 3, 2, d="en_hv", g="enb", s="VSS", b="VSS") }}

{#- first stage #}
{{ device("MTAIL", 0, 3, d="cst", g="pb", s="VIN", b="VIN") }}
{{ device("MTAIL_CASCODE", 7, 3, d="cs", g="pc", s="cst", b="VIN") }}
{{ chain("RDEGEN_REF", 1, 3, top="cs", bottom="sa") }}
{{ chain("RDEGEN_FB", 4, 3, top="cs", bottom="sb") }}
{{ device("MIN_REF", 0, 4, d="d_ref", g="REF_RAMP", s="sa", b="cs") }}
{{ device("MIN_FB", 1, 4, d="d_fb", g="FB", s="sb", b="cs") }}
{{ device("MLOAD_REF", 2, 4, d="d_ref", g="d_ref", s="VSS", b="VSS") }}
{{ device("MLOAD_FB", 3, 4, d="d_fb", g="d_fb", s="VSS", b="VSS") }}
{{ device("MBLEED_REF", 4, 4, d="d_ref", g="nbl", s="VSS", b="VSS") }}
{{ device("MBLEED_FB", 5, 4, d="d_fb", g="nbl", s="VSS", b="VSS") }}

{#- tail replica for the bleeders #}
{{ device("MREPLICA_TAIL", 0, 5, d="csr", g="pb", s="VIN", b="VIN") }}
{{ device("MREPLICA_IN", 1, 5, d="nbl", g="REF_RAMP", s="csr", b="csr") }}
{{ device("MREPLICA_DIODE", 2, 5, d="nbl", g="nbl", s="VSS", b="VSS") }}

{#- second stage #}
{{ device("MSINK", 0, 6, d="sink_low", g="d_ref", s="VSS", b="VSS") }}
{{ device("MSINK_CASCODE", 1, 6, d="EA_OUT", g="s1", s="sink_low", b="VSS") }}
{{ device("MFOLD_N", 2, 6, d="fold_low", g="d_fb", s="VSS", b="VSS") }}
{{ device("MFOLD_CASCODE", 3, 6, d="p5", g="s1", s="fold_low", b="VSS") }}
{{ device("MFOLD_DIODE", 4, 6, d="p5t", g="p5", s="VIN", b="VIN") }}
{{ device("MSOURCE", 5, 6, d="eat", g="p5", s="VIN", b="VIN") }}
{{ device("MFOLD_MIRROR_CASCODE", 6, 6, d="p5", g="pc", s="p5t", b="VIN") }}
{{ device("MSOURCE_CASCODE", 7, 6, d="EA_OUT", g="pc", s="eat", b="VIN") }}

{#- supply cascode bias #}
{{ device("MCASCODE_BIAS", 6, 5, d="pc", g="pc", s="VIN", b="VIN") }}
{{ device("MCASCODE_SINK", 7, 5, d="pc", g="hn", s="VSS", b="VSS") }}

{#- Miller compensation #}
{{ draw.cap_cmim("CMILLER", x=0, y=7, w=design.capacitors.miller.side_um, l=design.capacitors.miller.side_um, plus="EA_OUT", minus="mz") }}
{{ chain("RZERO_SWITCHED", 1, 12, top="mz", bottom="zmid") }}
{{ chain("RZERO", 1, 13, top="zmid", bottom="d_ref") }}
{{ device("MZERO_SWITCH", 0, 14, d="mz", g="nz", s="zmid", b="VSS") }}
{{ device("MZERO_SENSE", 1, 14, d="nz", g="GATE", s="VIN", b="VIN") }}
{{ device("MZERO_DIODE", 2, 14, d="nz", g="nz", s="dr", b="VSS") }}
{{ device("MZERO_SOURCE", 3, 14, d="dr", g="pb", s="VIN", b="VIN") }}
{{ device("MZERO_LEVEL", 4, 14, d="dr", g="dr", s="VSS", b="VSS") }}
{{ device("MZERO_START_SOURCE", 0, 15, d="zs", g="pb", s="VIN", b="VIN") }}
{{ device("MZERO_START_SENSE", 1, 15, d="zs", g="VOUT", s="VSS", b="VSS") }}
{{ device("MZERO_START_INVERTER", 2, 15, d="zb", g="zs", s="VIN", b="VIN") }}
{{ device("MZERO_START_SINK", 3, 15, d="zb", g="hn", s="VSS", b="VSS") }}
{{ device("MZERO_START_PULL", 4, 15, d="nz", g="zb", s="en_hv", b="VIN") }}
{{ device("MZERO_START_RESET", 5, 15, d="zs", g="en_hv", s="VIN", b="VIN") }}

{#- gate driver #}
{{ device("MDRIVE", 0, 8, d="xd", g="EA_OUT", s="xs", b="VSS") }}
{{ chain("RDRIVE", 6, 8, top="xs", bottom="VSS") }}
{{ device("MCASCODE", 1, 8, d="GATE", g="nc", s="xd", b="VSS") }}
{{ device("MDRIVER_BIAS_SOURCE", 7, 8, d="nc", g="pb", s="VIN", b="VIN") }}
{{ device("MDRIVER_BIAS_DIODE", 8, 8, d="nc", g="nc", s="VSS", b="VSS") }}
{{ device("MDRIVER_BIAS_OFF", 9, 8, d="nc", g="enb", s="VSS", b="VSS") }}
{{ device("MGATE_DIODE", 2, 8, d="dd", g="GATE", s="VIN", b="VIN") }}
{{ chain("RGATE", 3, 8, top="GATE", bottom="VIN") }}
{{ device("MGATE_OFF", 4, 8, d="GATE", g="en_hv", s="VIN", b="VIN") }}
{{ device("MEA_OFF", 5, 8, d="EA_OUT", g="enb", s="VSS", b="VSS") }}

{#- pass device #}
{% for index in range(design.pass.units) -%}
{{ draw.mos("MPASS" ~ (index + 1), "sg13_hv_pmos", x=index, y=9, w=design.pass.w_um, l=design.pass.l_um, ng=design.pass.ng, d="VOUT", g="GATE", s="VIN", b="VIN") }}
{% endfor %}
{#- reference ramp #}
{{ device("MRAMP_TAIL", 0, 10, d="csq", g="pb", s="VIN", b="VIN") }}
{{ device("MRAMP_REF", 1, 10, d="rq", g="VREF", s="csq", b="csq") }}
{{ device("MRAMP_OUT", 2, 10, d="REF_RAMP", g="REF_RAMP", s="csq", b="csq") }}
{{ device("MRAMP_DIODE", 3, 10, d="rq", g="rq", s="VSS", b="VSS") }}
{{ device("MRAMP_MIRROR", 4, 10, d="REF_RAMP", g="rq", s="VSS", b="VSS") }}
{{ draw.cap_cmim("CRAMP", x=5, y=10, w=design.capacitors.ramp.side_um, l=design.capacitors.ramp.side_um, plus="REF_RAMP", minus="VSS") }}
{{ device("MRAMP_RESET", 6, 10, d="REF_RAMP", g="enb", s="VSS", b="VSS") }}

{#- gate diode hold #}
{{ device("MHOLD", 0, 11, d="GATE", g="vc", s="dd", b="VIN") }}
{{ device("MHOLD_REFERENCE", 1, 11, d="vc", g="vc", s="VOUT", b="VIN") }}
{{ device("MHOLD_SINK", 2, 11, d="vc", g="hn", s="VSS", b="VSS") }}
{{ device("MHOLD_DIODE", 3, 11, d="hn", g="hn", s="VSS", b="VSS") }}
{{ device("MHOLD_BIAS", 4, 11, d="hn", g="pb", s="VIN", b="VIN") }}
{{ device("MHOLD_LEAK", 5, 11, d="dd", g="VIN", s="GATE", b="VSS") }}
