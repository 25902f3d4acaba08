# A signoff configuration cut down to its faults, on the two cells of this case
kind = "models"
kit = "asap7"

[[fault]]
name = "nbti_on_nmos"
patch = "tests/faults/nbti_on_nmos.patch"
build = "cargo build --release --locked && target/release/ubage age --cells STACK3 --quiet"
command = "scripts/recompute_shifts.py cells --cells STACK3_ASAP7_75t_R"
says = "STACK3_ASAP7_75t_R N2"

[[fault]]
name = "duty_sign"
patch = "tests/faults/duty_sign.patch"
build = "cargo build --release --locked && target/release/ubage age --cells INVA --quiet"
command = "scripts/recompute_shifts.py cells --cells INVA_ASAP7_75t_R"
says = "INVA_ASAP7_75t_R N1"

[[fault]]
name = "time_exponent"
patch = "tests/faults/time_exponent.patch"
build = "cargo build --release --locked && target/release/ubage age --cells INVA --quiet"
command = "scripts/recompute_shifts.py cells --cells INVA_ASAP7_75t_R"
says = "past the 1 % limit"
