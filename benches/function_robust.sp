Santrip function, robust mode
.include $ROOT/build/function/robust/stimulus.inc
.include function_macro.inc
.end
