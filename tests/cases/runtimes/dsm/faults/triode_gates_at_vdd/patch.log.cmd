cd /tmp/copy && patch -p1 --batch --forward -i tests/faults/triode_gates_at_vdd.patch
