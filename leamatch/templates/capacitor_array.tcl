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

    # wiring
{% for shape in shapes %}
    box values {{ shape.x0 }}um {{ shape.y0 }}um {{ shape.x1 }}um {{ shape.y1 }}um
    paint {{ shape.layer }}
{% endfor %}

    # ports
{% for port in ports %}
    box values {{ port.x0 }}um {{ port.y0 }}um {{ port.x1 }}um {{ port.y1 }}um
    label {{ port.name }} c {{ port.layer }}
    port make {{ loop.index }}
{% endfor %}

    select top cell
    save {{ cell }}
    gds write {{ cell }}.gds
    puts "{{ done_mark }} {{ cell }}"
} err]} {
    puts "{{ error_mark }} $err"
}
quit -noprompt
