* top: a deck for the model bench's assembly test (tests/test_model.py)
.include fixture.inc
.model x d_cosim simulation="$ROOT/build/x.so"
.tran 1n 1u
.control
run
.include print.inc
.endc
.end
