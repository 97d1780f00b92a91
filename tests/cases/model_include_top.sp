model include case
.include $ROOT/tests/cases/model_include_part.inc
r1 a 0 1k
.end
