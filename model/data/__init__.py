"""Committed model data"""
