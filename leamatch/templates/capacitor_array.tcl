# {{ cell }}: written by leamatch.primitives.capacitor_array
drc off

# one generated cell for each size, copied for every other device of that size
proc place_device {name kind w l} {
    global devicedef
    if {[info exists devicedef($kind)]} {
        getcell $devicedef($kind) child ll
        identify $name
    } else {
        magic::gencell sg13g2::cap_cmim $name w $w l $l
        set devicedef($kind) [instance list celldef $name]
    }
}

if {[catch {
    load {{ cell }}
    box values 0 0 0 0

    # units and dummies from the kit's generator
{% for unit in units %}
    box position {{ unit.x }}um {{ unit.y }}um
    place_device {{ unit.name }} {{ unit.kind }} {{ unit.w }} {{ unit.l }}
{% endfor %}
    select clear

{% set labels = [] %}
{% include "_shapes.tcl" %}
} err]} {
    puts "{{ error_mark }} $err"
}
quit -noprompt
