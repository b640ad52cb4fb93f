"""Onarow layout primitives"""
