# {{ cell }}: written by {{ writer }}
drc off

# The generator places its first device by the lower-left corner, so that one is deleted and
# every device is placed by its own origin, which is the centre of its gate.
proc place_device {name device kind w l x y} {
    global devicedef
    if {![info exists devicedef($kind)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device proto_$kind w $w l $l nf 1 m 1 topc 0 botc 0 guard 0 viagate 0
        set devicedef($kind) [instance list celldef proto_$kind]
        select cell proto_$kind
        delete
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $devicedef($kind) child 0 0
    identify $name
}

if {[catch {
    load {{ cell }}
    box values 0 0 0 0

    # devices from the kit's generator
{% for device in devices %}
    place_device {{ device.name }} {{ device.device }} {{ device.kind }} {{ device.w }} {{ device.l }} {{ device.x }} {{ device.y }}
{% endfor %}
    select clear

{% include "_shapes.tcl" %}
} err]} {
    puts "{{ error_mark }} $err"
}
quit -noprompt
