"""Device characterisation"""
