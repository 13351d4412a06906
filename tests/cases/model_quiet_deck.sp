Deck that runs but writes a record under another name than the one asked for
.include $ROOT/tests/cases/model_divider.sp
V1 a 0 {supply}
.control
op
wrdata other.txt v(b)
.endc
.end
