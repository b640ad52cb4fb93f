"""Bench measurements"""
