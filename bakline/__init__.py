"""bakline measurements"""
