# the pass device, from the three conditions of doc/headroom.rst
# the kit's models take at most 1000 um of total width on one instance,
# so the fingers are written as repeated instances of four

dict set pass device pfet_01v8
dict set pass fingers 168
dict set pass finger_width 200
dict set pass per_instance 4
dict set pass length 0.22
