[[garbled]]
name = "empty"
text = ""

[[garbled]]
name = "blank_lines_only"
text = "\n\n   \n"

[[garbled]]
name = "non_numeric_line"
text = "0.0 512\n2e-8 600\nclock stopped\n6e-8 700\n8e-8 512\n"

[[garbled]]
name = "non_numeric_field"
text = "0.0 512\n2e-8 6x0\n4e-8 700\n6e-8 512\n8e-8 400\n"

[[garbled]]
name = "three_columns"
text = "0.0 512 1\n2e-8 600 1\n4e-8 700 1\n6e-8 512 1\n8e-8 400 1\n"

[[garbled]]
name = "one_column"
text = "512\n600\n700\n512\n400\n"

[[garbled]]
name = "missing_code"
text = "0.0 512\n2e-8 600\n4e-8\n6e-8 512\n8e-8 400\n"

[[garbled]]
name = "too_few_samples"
text = "0.0 512\n2e-8 600\n4e-8 700\n"

[[garbled]]
name = "nan_code"
text = "0.0 512\n2e-8 nan\n4e-8 700\n6e-8 512\n8e-8 400\n"
