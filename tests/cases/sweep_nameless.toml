[[corner]]
process = "ss"
