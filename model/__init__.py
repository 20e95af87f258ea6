from .parameters import LoopParameters, NoiseFigures, ParameterError, from_dict, load, noise_from_dict, save
