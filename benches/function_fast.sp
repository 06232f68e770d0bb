Santrip function, fast mode
.include $ROOT/build/function/fast/stimulus.inc
.include function_macro.inc
.end
