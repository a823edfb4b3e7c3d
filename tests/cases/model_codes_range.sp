* trim codes with one out of range
.param trim_code = {process_index == 0 ? 9 : 4}
