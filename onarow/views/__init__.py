"""Hand-over views of the cells and arrays"""
