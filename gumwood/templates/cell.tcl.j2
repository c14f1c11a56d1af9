{% macro um(value) %}{{ '%.3f' % (value / 1000) }}um{% endmacro %}
proc fail {message} {
    puts "MAGIC ERROR: $message"
    quit -noprompt
}

# device cells keep their own layers
gds readonly true
gds rescale false
{% for device in canvas.placements | map(attribute="device") | unique(attribute="name") %}
set path {{ device_folder }}/{{ device.name }}.gds
if {![file exists $path]} { fail "no device cell $path" }
if {[catch {gds read $path} message]} { fail $message }
if {[lsearch [cellname list allcells] {{ device.name }}] < 0} { fail "$path holds no cell {{ device.name }}" }
{% endfor %}

load {{ name }} -silent
snap internal

# devices
{% for placement in canvas.placements %}
if {[catch {getcell {{ placement.device.name }} child 0 0 parent {{ um(placement.x) }} {{ um(placement.y) }}} message]} { fail $message }
identify {{ placement.name }}
{% endfor %}

# wiring, dummies and rings
{% for rect in canvas.rects %}
box {{ um(rect.x0) }} {{ um(rect.y0) }} {{ um(rect.x1) }} {{ um(rect.y1) }}
paint {{ rect.layer }}
{% endfor %}

# ports
{% for label in canvas.labels %}
box {{ um(label.x) }} {{ um(label.y) }} {{ um(label.x) }} {{ um(label.y) }}
label {{ label.text }} FreeSans 0.1um 0 0 0 c {{ label.layer }}
{% endfor %}
select top cell
port makeall

if {[catch {gds write {{ gds }}} message]} { fail $message }
quit -noprompt
